bugle-strip noise: ENC at Cd = 10 pF from .noise
.include spice/bugle_strip.spice
.include benches/fixture.spice

.param pe0=0 fs0=1 teon=0 tte=14u ical=0 tson=0 qhit=0 thit=14u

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
xdetector in 0 detector
vq qstep 0 dc 0 ac 1 pwl(0 0 {thit} 0 {thit+5n} {-qhit/0.1p})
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

* OPERATING POINT
alterparam pe0=1
alterparam fs0=0
reset
option temp=$corner_temp
op
let csa_out_op = v(xdut.csa_out)
let in_op = v(in)
let shout_op = v(shout)
echo "csa_out_op_v = $&csa_out_op"
echo "in_op_v = $&in_op"
echo "shout_op_v = $&shout_op"

* 1-MIP GAIN
alterparam qhit=3.845f
alterparam thit=2u
reset
option temp=$corner_temp
tran 10n 10u 0 20n
wrdata noise.dat v(shout)
echo "hit_time_1 = 2e-6"
echo "hit_charge_1 = 3.845e-15"

* NOISE
* Integrated to 100 MHz, well past the shaper OTA's unity-gain frequency. One summary
* point over the sweep keeps the integrated noise of every device, listed by print all.
save all
noise v(shout) vq dec 20 1 100meg 1
print all > noise_devices.txt
let total = onoise_total
echo "onoise_total = $&total"
setplot previous
wrdata noise_spectrum.dat onoise_spectrum
.endc
.end
