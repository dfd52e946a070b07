bugle-strip imbalance: standing current left at the shaper's summing node
.include spice/bugle_strip.spice
.include benches/fixture.spice

* SUPPLY AND TESTER
* PE high and FS low, as in steady operation. TS only switches capacitance, so the
* operating point does not depend on it.
vdd vdd 0 {vdd}
vpe pex 0 {vdd}
rpe pex pe 1k
vfs fsx 0 0
rfs fsx fs 1k
vte tex 0 0
rte tex te 1k
vts tsx 0 0
rts tsx ts 1k
iical vdd ical 0

* DETECTOR
xdetector in 0 detector
vq qstep 0 0
cq qstep in 0.1p

xdut in shout buf ical pe fs te ts vdd 0 bugle_strip
cbuf buf 0 20p

* RP REPLICA
* A kit resistor of Rp's geometry at the baseline's common mode reads Rp at the corner.
vreplica_top replica_top 0 1.2
vreplica_bottom replica_bottom 0 1.1
xreplica replica_top replica_bottom 0 sky130_fd_pr__res_high_po w=1.41 l=156.5

.control
set num_threads=1
op
let shout_v = v(shout)
let mirror_in_v = v(xdut.xshaper.mirror_in)
let replica_a = i(vreplica_bottom)
echo "shout_v = $&shout_v"
echo "mirror_in_v = $&mirror_in_v"
echo "replica_drop_v = 0.1"
echo "replica_current_a = $&replica_a"
* ratio of the shaper's output mirror, out_diode against out
echo "demagnification = 6"
.endc
.end
