* made-up cells for the model bench's netlist reader
.subckt bs_csa in csa_out vref_csa pbias nbias pe fs vdd vss
X1 in drive sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Xpair_in fold_mirror in tail tail sky130_fd_pr__pfet_01v8 w=600 l=0.5
Xrf shift feedback_gate in vss sky130_fd_pr__nfet_01v8 w=0.5 l=4
Xsink_source sink_gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
X7 drive csa_out vss sky130_fd_pr__res_high_po_1p41 l=34.5
X8 sink_out_foot vss vss sky130_fd_pr__res_high_po_1p41 l=13.1
Cw0 drive in 2e-15
Cw1 in vss 3e-13
.ends bs_csa
.subckt bs_shaper csa_out shout vref_sh pbias nbias pe fs ts vdd vss
X4 input x sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X5 x input sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X6 input x sky130_fd_pr__cap_mim_m3_1 l=10
+ w=10
X9 x shout sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X10 input c1_ts sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X11 shout c2_ts sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X12 vss vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Cw5 x input 1e-15
Cw6 shout x 5e-16
.ends bs_shaper
