bugle-strip injection sweep: test injection against bench charge at BUF, 1 to 20 MIPs
* Run from a folder that holds the header and cells of a signoff run.
.include header.spice
.include cells.spice
.include spice/bugle_strip.spice
.include benches/fixture.spice

.param pe0=0 fs0=1 teon=0 tte=14u ical=0 tson=0 test=0 qhit=0

* SUPPLY AND TESTER
* Two tester cycles a run, each FS for 2 us and then 15 us of settling: the bench charge
* at 37 us, then TE at 61 us.
vdd vdd 0 {vdd}
vpe pex 0 pwl(0 {pe0*vdd} 1u {pe0*vdd} 1.005u {vdd})
rpe pex pe 1k
vfs fsx fsy pwl(0 {fs0*vdd} 4u {fs0*vdd} 4.005u 0)
vfsprog fsy 0 pulse(0 {test*vdd} 20u 5n 5n 2u 24u 2)
rfs fsx fs 1k
vte tex 0 pwl(0 0 {tte} 0 {tte+5n} {teon*vdd} {tte+200n} {teon*vdd} {tte+205n} 0)
rte tex te 1k
vts tsx 0 {tson*vdd}
rts tsx ts 1k
iical vdd ical {ical}

* DETECTOR AND CHARGE
xdetector in 0 detector
vq qstep 0 pwl(0 0 37u 0 37.005u {-test*qhit/0.1p})
cq qstep in 0.1p

xdut in shout buf ical pe fs te ts vdd 0 bugle_strip
cbuf buf 0 20p

.control
set num_threads=1
save v(buf)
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
if ts_pick
  alterparam tson=1
end

* EIGHT CHARGES
* One run each from power-enable, with ICAL at 1.9225 uA a MIP and TE 200 ns wide.
alterparam test=1
alterparam tte=61u
setplot const
let hit = 0
foreach mips 1 2 3 5 7 10 14 20
  setplot const
  let hit = hit + 1
  set index = "$&hit"
  let charge = $mips * 3.845e-15
  let current = $mips * 1.9225e-6
  set charge_text = "$&charge"
  set current_text = "$&current"
  alterparam qhit=$charge_text
  alterparam ical=$current_text
  reset
  option temp=$corner_temp
  tran 10n 68u 0 20n
  wrdata inject_sweep_{$index}.dat v(buf)
  echo "hit_charge_$index = $charge_text"
  echo "ical_$index = $current_text"
  echo "bench_time_$index = 37e-6"
  echo "test_time_$index = 61e-6"
end
setplot const
echo "hit_count = $&hit"
.endc
.end
