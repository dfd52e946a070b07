bugle-strip stability: CSA and shaper loop gains
.include spice/bugle_strip.spice
.include benches/fixture.spice

.param pe0=0 fs0=1 teon=0 tte=14u ical=0 tson=0 qhit=0 thit=14u cdet=10p leak=100p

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
xdetector in 0 detector cd={cdet} leak={leak}
vq qstep 0 pwl(0 0 {thit} 0 {thit+5n} {-qhit/0.1p})
cq qstep in 0.1p
iac 0 in dc 0 ac 1

xdut in shout buf ical pe fs te ts vdd 0 bugle_strip
cbuf buf 0 20p

.control
set num_threads=1
save v(shout) v(buf) v(xdut.csa_out) v(xdut.xcsa.drive)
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

* LOOP GAINS
* IN is driven by an AC current, so the CSA's driver output reads the closed-loop
* transimpedance and shout over csa_out the shaper's closed loop. The figures script
* turns both into loop gains. The series resistor after the driver would take part in
* the fit, so csa_out is not used for the CSA.
alterparam pe0=1
alterparam fs0=0
foreach strip 20p 10p 1p 0p
  alterparam cdet=$strip
  if $strip eq 0p
    alterparam leak=0
  end
  reset
  option temp=$corner_temp
  op
  ac dec 20 100 1g
  wrdata csa_{$strip}.dat v(xdut.xcsa.drive)
  if $strip eq 10p
    wrdata shaper.dat v(shout) v(xdut.csa_out)
  end
end

* INJECTION WITHOUT A STRIP
* A 10-MIP test injection from power-up, once on the 10 pF strip and once with no strip
* bonded, as the tester sees a bare part.
alterparam pe0=0
alterparam fs0=1
alterparam teon=1
alterparam ical=19.225u
alterparam tte=20u
foreach strip 10p 0p
  alterparam cdet=$strip
  alterparam leak=100p
  if $strip eq 0p
    alterparam leak=0
  end
  reset
  option temp=$corner_temp
  tran 10n 27u 0 20n
  wrdata inject_{$strip}.dat v(buf)
end
echo "inject_time = 20e-6"
.endc
.end
