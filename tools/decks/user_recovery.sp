bugle-strip recovery: 1-MIP probes after a 100-MIP hit, against the same probes alone
* tools/user_figures.py puts the corner's kit header and cells in the run folder.
.include header.spice
.include cells.spice
.include spice/bugle_strip.spice
.include benches/fixture.spice

.param pe0=0 fs0=1 teon=0 tte=14u ical=0 tson=0 qbig=0 qprobe=0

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
* The large hit comes 39 us after PE rises, and the probes 20 us to 4 ms after it.
xdetector in 0 detector
vq qstep 0 pwl(0 0 40u 0 40.005u {-qbig/0.1p}
+ 60u {-qbig/0.1p} 60.005u {-(qbig+qprobe)/0.1p}
+ 90u {-(qbig+qprobe)/0.1p} 90.005u {-(qbig+2*qprobe)/0.1p}
+ 140u {-(qbig+2*qprobe)/0.1p} 140.005u {-(qbig+3*qprobe)/0.1p}
+ 240u {-(qbig+3*qprobe)/0.1p} 240.005u {-(qbig+4*qprobe)/0.1p}
+ 540u {-(qbig+4*qprobe)/0.1p} 540.005u {-(qbig+5*qprobe)/0.1p}
+ 790u {-(qbig+5*qprobe)/0.1p} 790.005u {-(qbig+6*qprobe)/0.1p}
+ 1.04m {-(qbig+6*qprobe)/0.1p} 1.040005m {-(qbig+7*qprobe)/0.1p}
+ 1.54m {-(qbig+7*qprobe)/0.1p} 1.540005m {-(qbig+8*qprobe)/0.1p}
+ 2.04m {-(qbig+8*qprobe)/0.1p} 2.040005m {-(qbig+9*qprobe)/0.1p}
+ 4.04m {-(qbig+9*qprobe)/0.1p} 4.040005m {-(qbig+10*qprobe)/0.1p})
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

* FOUR RUNS
* Quiet, the probes alone, the large hit alone, and both. The step may grow to 200 ns
* between hits, which reads a 1-MIP peak 0.3% high at tt against 20 ns, alike in every run.
alterparam qbig=0
alterparam qprobe=0
reset
option temp=$corner_temp
tran 10n 4.05m 0 200n
wrdata recovery_quiet.dat v(shout)

alterparam qbig=0
alterparam qprobe=3.845f
reset
option temp=$corner_temp
tran 10n 4.05m 0 200n
wrdata recovery_probes.dat v(shout)

alterparam qbig=384.5f
alterparam qprobe=0
reset
option temp=$corner_temp
tran 10n 4.05m 0 200n
wrdata recovery_large.dat v(shout)

alterparam qbig=384.5f
alterparam qprobe=3.845f
reset
option temp=$corner_temp
tran 10n 4.05m 0 200n
wrdata recovery_both.dat v(shout)

echo "large_time = 40e-6"
echo "large_charge = 384.5e-15"
echo "probe_charge = 3.845e-15"
echo "probe_count = 10"
echo "probe_time_1 = 60e-6"
echo "probe_time_2 = 90e-6"
echo "probe_time_3 = 140e-6"
echo "probe_time_4 = 240e-6"
echo "probe_time_5 = 540e-6"
echo "probe_time_6 = 790e-6"
echo "probe_time_7 = 1.04e-3"
echo "probe_time_8 = 1.54e-3"
echo "probe_time_9 = 2.04e-3"
echo "probe_time_10 = 4.04e-3"
.endc
.end
