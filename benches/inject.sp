bugle-strip inject: test injection against bench charge at BUF
.include spice/bugle_strip.spice
.include benches/fixture.spice

.param pe0=0 fs0=1 teon=0 tte=14u ical=0 tson=0 test=0

* SUPPLY AND TESTER
vdd vdd 0 {vdd}
vpe pex 0 pwl(0 {pe0*vdd} 1u {pe0*vdd} 1.005u {vdd})
rpe pex pe 1k
vfs fsx fsy pwl(0 {fs0*vdd} 4u {fs0*vdd} 4.005u 0)
vfsprog fsy 0 pulse(0 {test*vdd} 72u 5n 5n 2u 24u 26)
rfs fsx fs 1k
vte tex tey pwl(0 0 {tte} 0 {tte+5n} {teon*vdd} {tte+200n} {teon*vdd} {tte+205n} 0)
vteprog tey 0 pulse(0 {test*vdd} 89u 5n 5n 195n 24u 26)
rte tex te 1k
vts tsx 0 {tson*vdd}
rts tsx ts 1k
iical vdd ical {ical}
iprog vdd ical pwl(0 {test*19.225u} 670u {test*19.225u} 670.1u {test*1.9225u})

* DETECTOR AND CHARGE
* Bench hits of 1 and 10 MIPs, then 25 test injections of 10 MIPs and one of 1 MIP.
* Each test cycle pulses FS for 2 us and waits 15 us before TE, to reset node N and let
* the channel settle again.
xdetector in 0 detector
vq qstep 0 pwl(0 0 40u 0 40.005u {-test*3.845f/0.1p} 56u {-test*3.845f/0.1p}
+ 56.005u {-test*42.295f/0.1p})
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
alterparam teon=0
alterparam ical=0
if ts_pick
  alterparam tson=1
end

* BENCH HITS AND TEST CYCLES
alterparam test=1
reset
option temp=$corner_temp
tran 10n 700u 0 40n
wrdata inject.dat v(buf)
echo "bench_1_time = 40e-6"
echo "bench_10_time = 56e-6"
echo "test_first_time = 89e-6"
echo "test_last_time = 665e-6"
echo "test_1_time = 689e-6"
.endc
.end
