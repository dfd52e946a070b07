bugle-strip model: small-signal, 1-MIP and noise runs of the channel for the model's parameters
* Run by bugle.model_bench in the run folder, which holds the kit header and the cells.
.include header.spice
.include cells.spice
.include spice/bugle_strip.spice
.include benches/fixture.spice

.param pe0=0 fs0=1 teon=0 tte=14u ical=0 tson=0 qhit=0 thit=2u cdet=10p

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
* vq drives charge through cq in the transient, 0.1 pC per volt in the AC runs, and is
* the input of the noise runs.
xdetector in 0 detector cd={cdet}
vq qstep 0 dc 0 ac 1 pwl(0 0 {thit} 0 {thit+5n} {-qhit/0.1p})
cq qstep in 0.1p

xdut in shout buf ical pe fs te ts vdd 0 bugle_strip
cbuf buf 0 20p

* A slow current ramp into the summing node X moves SHOUT through R2 alone, for its
* large-signal curve. A DC sweep would need gmin stepping at every point.
.param iramp=0
ix 0 xdut.xshaper.x pwl(0 0 2u 0 1002u {iramp})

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

* SMALL SIGNAL
* Two strips, for the part of the CSA's loop gain that the strip sets.
alterparam pe0=1
alterparam fs0=0
foreach strip 10p 20p
  alterparam cdet=$strip
  reset
  option temp=$corner_temp
  save v(in) v(xdut.xcsa.drive) v(xdut.xshaper.input) v(xdut.xshaper.x) v(shout) v(buf)
  ac dec 20 10 100meg
  wrdata ac_{$strip}.dat v(in) v(xdut.xcsa.drive) v(xdut.xshaper.input) v(xdut.xshaper.x) v(shout) v(buf)
end

* R2 OVER THE RANGE
* About 2.2 uA into X takes SHOUT down by 100 MIPs' peak at tt, 3 uA at ff_cold. Over
* 1 ms, C2 takes 6 nA of the ramp. Past about 3.8 uA the output stage gives up at tt.
alterparam iramp=3.6u
reset
option temp=$corner_temp
save v(shout)
tran 1u 1002u 0 2u
wrdata r2_curve.dat v(shout)
echo "ramp_start = 2e-6"
echo "ramp_stop = 1002e-6"
echo "ramp_current = 3.6e-6"
alterparam iramp=0

* 1-MIP PULSES
alterparam qhit=3.845f
foreach strip 1p 5p 10p 20p
  alterparam cdet=$strip
  reset
  option temp=$corner_temp
  save v(shout) v(buf)
  tran 10n 12u 0 20n
  wrdata pulse_{$strip}.dat v(shout) v(buf)
end
echo "hit_time = 2e-6"
echo "hit_charge = 3.845e-15"

* NOISE
* One summary point over the sweep keeps every device's integrated noise for print all.
alterparam qhit=0
foreach strip 1p 5p 10p 20p
  alterparam cdet=$strip
  reset
  option temp=$corner_temp
  save all
  noise v(shout) vq dec 20 1 100meg 1
  print all > noise_{$strip}.txt
  destroy all
end
.endc
.end
