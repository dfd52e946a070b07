bugle-strip supply ripple: VDD to SHOUT with PE high and FS low
* tools/user_figures.py puts the corner's kit header and cells in the run folder.
.include header.spice
.include cells.spice
.include spice/bugle_strip.spice
.include benches/fixture.spice

.param pe0=0 fs0=1 teon=0 tte=14u ical=0 tson=0

* SUPPLY AND TESTER
* Only VDD carries the ripple. The tester's pins hold their levels.
vdd vdd 0 dc {vdd} ac 1
vpe pex 0 pwl(0 {pe0*vdd} 1u {pe0*vdd} 1.005u {vdd})
rpe pex pe 1k
vfs fsx 0 pwl(0 {fs0*vdd} 4u {fs0*vdd} 4.005u 0)
rfs fsx fs 1k
vte tex 0 pwl(0 0 {tte} 0 {tte+5n} {teon*vdd} {tte+200n} {teon*vdd} {tte+205n} 0)
rte tex te 1k
vts tsx 0 {tson*vdd}
rts tsx ts 1k
iical vdd ical {ical}

* DETECTOR
xdetector in 0 detector
cq qstep in 0.1p
vq qstep 0 0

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

* SETTLED BASELINE
* The operating point below must land where the channel settles after PE and FS.
reset
option temp=$corner_temp
tran 10n 40u 0 20n
meas tran shout_settled avg v(shout) from=38u to=40u
echo "shout_settled_v = $&shout_settled"

* OPERATING POINT AND RIPPLE
alterparam pe0=1
alterparam fs0=0
reset
option temp=$corner_temp
op
let shout_op = v(shout)
echo "shout_op_v = $&shout_op"
ac dec 10 100 100meg
wrdata psrr.dat v(shout)
.endc
.end
