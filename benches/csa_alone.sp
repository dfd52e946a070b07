bugle-strip CSA alone: loop phase margin on the strip, loaded by the shaper's input network
.include spice/bs_bias.spice
.include spice/bs_csa.spice
.include benches/fixture.spice

* SUPPLY AND PINS
vdd vdd 0 {vdd}
vpe pe 0 {vdd}
vfs fs 0 0

* BIAS AND LOAD
* The bias block feeds the CSA as in the channel. R1 and C1 of the shaper load the
* output, returned to vref_sh, where the shaper holds its summing node.
xbias pe fs pbias nbias vref_csa vref_sh vdd 0 bs_bias
xload_r1 csa_out load_mid 0 sky130_fd_pr__res_high_po w=1.41 l=313.2
xload_c1 load_mid vref_sh sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* DETECTOR
xdetector in 0 detector
iac 0 in dc 0 ac 1

xcsa in csa_out vref_csa pbias nbias pe fs vdd 0 bs_csa

.control
set num_threads=1
save v(xcsa.drive) v(csa_out)
op
ac dec 20 100 1g
wrdata csa_alone.dat v(xcsa.drive)
.endc
.end
