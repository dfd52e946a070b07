bugle-strip pulse at a forced TS: 1, 10 and 100 MIPs at the shaper output
* Run from a folder that holds the header and cells of a signoff run, with -D ts=0 or 1.
.include header.spice
.include cells.spice
.include spice/bugle_strip.spice
.include benches/fixture.spice

.param pe0=0 fs0=1 tson=0 q1=0 q2=0 q3=0

* SUPPLY AND TESTER
vdd vdd 0 {vdd}
vpe pex 0 pwl(0 {pe0*vdd} 1u {pe0*vdd} 1.005u {vdd})
rpe pex pe 1k
vfs fsx 0 pwl(0 {fs0*vdd} 4u {fs0*vdd} 4.005u 0)
rfs fsx fs 1k
rte 0 te 1k
vts tsx 0 {tson*vdd}
rts tsx ts 1k
iical vdd ical 0

* DETECTOR AND CHARGE
xdetector in 0 detector
vq qstep 0 pwl(0 0 40u 0 40.005u {-q1/0.1p} 56u {-q1/0.1p} 56.005u {-(q1+q2)/0.1p}
+ 72u {-(q1+q2)/0.1p} 72.005u {-(q1+q2+q3)/0.1p})
cq qstep in 0.1p

xdut in shout buf ical pe fs te ts vdd 0 bugle_strip
cbuf buf 0 20p

.control
set num_threads=1
save v(shout)
if $?ts = 0
  echo "error: no TS setting, run with -D ts=0 or -D ts=1"
  quit 1
end
echo "ts_setting = $ts"

* THREE HITS
alterparam tson=$ts
alterparam q1=3.845f
alterparam q2=38.45f
alterparam q3=384.5f
reset
tran 10n 80u 0 20n
wrdata pulse.dat v(shout)
echo "hit_time_1 = 40e-6"
echo "hit_charge_1 = 3.845e-15"
echo "hit_time_2 = 56e-6"
echo "hit_charge_2 = 38.45e-15"
echo "hit_time_3 = 72e-6"
echo "hit_charge_3 = 384.5e-15"
.endc
.end
