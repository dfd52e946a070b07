bugle-strip BUF range: BUF and SHOUT peaks of one hit a run, 1 to 100 MIPs
* tools/user_figures.py puts the corner's kit header and cells in the run folder.
.include header.spice
.include cells.spice
.include spice/bugle_strip.spice
.include benches/fixture.spice

.param pe0=0 fs0=1 teon=0 tte=14u ical=0 tson=0 qhit=0 thit=40u

* SUPPLY AND TESTER
vdd vdd 0 {vdd}
vpe pex 0 pwl(0 {pe0*vdd} 1u {pe0*vdd} 1.005u {vdd})
rpe pex pe 1k
vfs fsx 0 pwl(0 {fs0*vdd} 4u {fs0*vdd} 4.005u 0)
rfs fsx fs 1k
vte tex 0 pwl(0 0 {tte} 0 {tte+5n} {teon*vdd} {tte+200n} {teon*vdd} {tte+205n} 0)
rte tex te 1k
vts tsx 0 {tson*vdd}
rts tsx ts 1k
iical vdd ical {ical}

* DETECTOR AND CHARGE
* The hit comes 39 us after PE rises, so it is read in steady state.
xdetector in 0 detector
vq qstep 0 pwl(0 0 {thit} 0 {thit+5n} {-qhit/0.1p})
cq qstep in 0.1p

xdut in shout buf ical pe fs te ts vdd 0 bugle_strip
cbuf buf 0 20p

.control
set num_threads=1
save v(shout) v(buf)
set corner_temp = $temp

* TS PICK
* The tester's reading at 27 C: TE rise to the BUF peak of a 10-MIP test injection.
alterparam teon=1
alterparam ical=19.225u
reset
option temp=27
tran 10n 20u 0 20n
meas tran buf_low_at min_at v(buf) from=14u to=20u
let ts_reading = (buf_low_at - 14u) * 1e6
let ts_pick = ts_reading lt 1.85
echo "ts_reading_us = $&ts_reading"
echo "ts_setting = $&ts_pick"
alterparam teon=0
alterparam ical=0
if ts_pick
  alterparam tson=1
end

* CHARGES
* One run each from power-enable, so every hit starts from a rested CSA.
setplot const
let hit = 0
foreach mips 1 2 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100
  setplot const
  let hit = hit + 1
  set index = "$&hit"
  let charge = $mips * 3.845e-15
  set qtext = "$&charge"
  alterparam qhit=$qtext
  reset
  option temp=$corner_temp
  tran 10n 48u 0 20n
  wrdata buf_{$index}.dat v(buf) v(shout)
  echo "hit_time_$index = 40e-6"
  echo "hit_charge_$index = $qtext"
end
setplot const
echo "hit_count = $&hit"
.endc
.end
