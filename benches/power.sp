bugle-strip power: supply current with the channel on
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

.control
set num_threads=1
save i(vdd) v(vdd)
tran 10n 20u 0 20n
meas tran supply find v(vdd) at=10u
meas tran off_current avg i(vdd) from=0.2u to=0.9u
let off_na = abs(off_current) * 1e9
echo "off_current_na = $&off_na"
wrdata power.dat i(vdd)
echo "from_time = 15e-6"
echo "to_time = 20e-6"
echo "supply = $&supply"
.endc
.end
