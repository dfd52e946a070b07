bugle-strip start-up: unit bias currents after power-enable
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
vq qstep 0 pwl(0 0 {thit} 0 {thit+5n} {-qhit/0.1p})
cq qstep in 0.1p

xdut in shout buf ical pe fs te ts vdd 0 bugle_strip
cbuf buf 0 20p

* UNIT PROBES
* One PMOS and one NMOS unit on the bias lines read the reference current.
xprobep probep xdut.pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
vprobep probep 0 0.9
xproben proben xdut.nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
vproben proben 0 0.9

.control
set num_threads=1
save i(vprobep) i(vproben)
* Trapezoidal integration rings on the probe currents by several percent at some corners.
option method=gear
tran 10n 25u 0 20n
wrdata startup.dat i(vprobep) i(vproben)
echo "pe_time = 1e-6"
echo "fs_fall = 4.0025e-6"
.endc
.end
