bugle-strip standby: supply current with PE low, FS high, TE low and ICAL at VSS
* tools/user_figures.py puts the corner's kit header and cells in the run folder.
.include header.spice
.include cells.spice
.include spice/bugle_strip.spice
.include benches/fixture.spice

* SUPPLY AND TESTER
* The channel wakes and runs, then the tester raises FS and drops PE at 41 us.
vdd vdd 0 {vdd}
vpe pex 0 pwl(0 0 1u 0 1.005u {vdd} 41u {vdd} 41.005u 0)
rpe pex pe 1k
vfs fsx 0 pwl(0 {vdd} 4u {vdd} 4.005u 0 40u 0 40.005u {vdd})
rfs fsx fs 1k
vte tex 0 0
rte tex te 1k
vts tsx 0 0
rts tsx ts 1k
rical ical 0 1k

* DETECTOR
xdetector in 0 detector
cq qstep in 0.1p
vq qstep 0 0

xdut in shout buf ical pe fs te ts vdd 0 bugle_strip
cbuf buf 0 20p

.control
set num_threads=1
save i(vdd)
tran 10n 2.04m 0 1u
wrdata standby.dat i(vdd)
echo "pe_fall = 41e-6"
echo "run_end = 2.04e-3"
.endc
.end
