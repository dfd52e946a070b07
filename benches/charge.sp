bugle-strip charge: 10-MIP gain at the shaper output against the strip capacitance
.include spice/bugle_strip.spice
.include benches/fixture.spice

.param pe0=0 fs0=1 teon=0 tte=14u ical=0 tson=0 qhit=0 cdet=10p leak=100p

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
* The hit comes 39 us after PE rises, as in the pulse bench, so it is read in steady state.
xdetector in 0 detector cd={cdet} leak={leak}
vq qstep 0 pwl(0 0 40u 0 40.005u {-qhit/0.1p})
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

* THREE STRIPS
* No strip bonded has no leakage either.
alterparam qhit=38.45f
foreach strip 0p 10p 20p
  alterparam cdet=$strip
  alterparam leak=100p
  if $strip eq 0p
    alterparam leak=0
  end
  reset
  option temp=$corner_temp
  tran 10n 48u 0 20n
  wrdata charge_{$strip}.dat v(shout)
end
echo "hit_time_1 = 40e-6"
echo "hit_charge_1 = 38.45e-15"
.endc
.end
