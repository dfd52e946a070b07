.subckt bs_csa in csa_out vref_csa pbias nbias pe fs vdd vss

* CONTROL INVERTERS
xpe_inv_n pe_b pe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic size
xpe_inv_p pe_b pe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ logic size
xfs_inv_n fs_b fs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic size
xfs_inv_p fs_b fs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ logic size

* INPUT PAIR
* The pair sits in its own n-well tied to the tail, so it has no body effect. IN drives
* the mirror side, so that the first stage is non-inverting and the driver inverts.
xpair_in fold_mirror in tail tail sky130_fd_pr__pfet_01v8 w=600 l=0.5 nf=600 ad=174 as=174 pd=1548 ps=1548  $ gm/ID 17 at L 0.5, pfet tt, top of the pfet plateau
xpair_ref fold_out reference tail tail sky130_fd_pr__pfet_01v8 w=600 l=0.5 nf=600 ad=174 as=174 pd=1548 ps=1548  $ gm/ID 17 at L 0.5, pfet tt
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=296 l=2 nf=296 ad=85.84 as=85.84 pd=763.68 ps=763.68  $ 37 pbias units

* FOLDING SINKS
* Poly degeneration sets the sink noise near 4kT/R, so the drop is as large as the
* mirror side of the load leaves room for at ss_cold. The reference is a 1/21 copy of
* a sink, so each sink carries 21 unit currents whatever the poly corner.
xsink_out fold_out sink_gate sink_out_foot vss sky130_fd_pr__nfet_01v8 w=252 l=2 nf=252 ad=73.08 as=73.08 pd=650.16 ps=650.16  $ gm/ID 17 at L 2, nfet tt, wide for its flicker
xsink_out_res sink_out_foot vss vss sky130_fd_pr__res_high_po w=1.41 l=13.1  $ 3.4 kOhm, 0.35 V drop
xsink_mirror fold_mirror sink_gate sink_mirror_foot vss sky130_fd_pr__nfet_01v8 w=252 l=2 nf=252 ad=73.08 as=73.08 pd=650.16 ps=650.16  $ gm/ID 17 at L 2, nfet tt, wide for its flicker
xsink_mirror_res sink_mirror_foot vss vss sky130_fd_pr__res_high_po w=1.41 l=13.1  $ 3.4 kOhm, 0.35 V drop
xsink_source sink_gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ one pbias unit
xsink_diode sink_gate sink_gate sink_diode_foot vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=12 ad=3.48 as=3.48 pd=30.96 ps=30.96  $ 1/21 of a sink
xsink_diode_res sink_diode_foot vss vss sky130_fd_pr__res_high_po w=1.41 l=301.7  $ 21 times the sink resistor

* SINK GATE BOOST
* One pbias unit needs over a microsecond to lift the 9 pF of sink gates at ss_cold, and
* until then the driver sink drags IN down through the level shift. Four copies of the
* sink reference join the gate while FS is high. They stay on their own diode after FS,
* so pbias and the sink gate see no step.
xsink_boost_source_1 sink_boost pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ one pbias unit
xsink_boost_source_2 sink_boost pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ one pbias unit
xsink_boost_source_3 sink_boost pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ one pbias unit
xsink_boost_source_4 sink_boost pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ one pbias unit
xsink_boost_diode_1 sink_boost sink_boost sink_boost_foot_1 vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=12 ad=3.48 as=3.48 pd=30.96 ps=30.96  $ same as the sink reference
xsink_boost_res_1 sink_boost_foot_1 vss vss sky130_fd_pr__res_high_po w=1.41 l=301.7  $ same as the sink reference resistor
xsink_boost_diode_2 sink_boost sink_boost sink_boost_foot_2 vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=12 ad=3.48 as=3.48 pd=30.96 ps=30.96  $ same as the sink reference
xsink_boost_res_2 sink_boost_foot_2 vss vss sky130_fd_pr__res_high_po w=1.41 l=301.7  $ same as the sink reference resistor
xsink_boost_diode_3 sink_boost sink_boost sink_boost_foot_3 vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=12 ad=3.48 as=3.48 pd=30.96 ps=30.96  $ same as the sink reference
xsink_boost_res_3 sink_boost_foot_3 vss vss sky130_fd_pr__res_high_po w=1.41 l=301.7  $ same as the sink reference resistor
xsink_boost_diode_4 sink_boost sink_boost sink_boost_foot_4 vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=12 ad=3.48 as=3.48 pd=30.96 ps=30.96  $ same as the sink reference
xsink_boost_res_4 sink_boost_foot_4 vss vss sky130_fd_pr__res_high_po w=1.41 l=301.7  $ same as the sink reference resistor
xsink_boost_switch_n sink_boost fs sink_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate near 1.05 V, so a transmission gate
xsink_boost_switch_p sink_boost fs_b sink_gate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the NMOS half

* CASCODES AND LOAD
xcascode_out stage1 cascode_n fold_out vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=32 ad=9.28 as=9.28 pd=82.56 ps=82.56  $ gm/ID 19 at L 1, nfet tt, long for its flicker
xcascode_mirror mirror cascode_n fold_mirror vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=32 ad=9.28 as=9.28 pd=82.56 ps=82.56  $ gm/ID 19 at L 1, nfet tt
xpcascode_out stage1 cascode_p head_out vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=32 ad=9.28 as=9.28 pd=82.56 ps=82.56  $ gm/ID 16 at L 0.5, pfet tt
xpcascode_mirror mirror cascode_p head_mirror vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=32 ad=9.28 as=9.28 pd=82.56 ps=82.56  $ gm/ID 16 at L 0.5, pfet tt
xload_out head_out mirror load_out_top vdd sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=80 ad=23.2 as=23.2 pd=206.4 ps=206.4  $ gm/ID 16 at L 0.25, pfet tt, short and wide for a lower VSG at ss
xload_out_res vdd load_out_top vss sky130_fd_pr__res_high_po w=0.69 l=18.6  $ 9.7 kOhm, 0.15 V drop
xload_mirror head_mirror mirror load_mirror_top vdd sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=80 ad=23.2 as=23.2 pd=206.4 ps=206.4  $ gm/ID 16 at L 0.25, pfet tt, short and wide for a lower VSG at ss
xload_mirror_res vdd load_mirror_top vss sky130_fd_pr__res_high_po w=0.69 l=18.6  $ 9.7 kOhm, 0.15 V drop

* DRIVER
* A common-source stage drives R1 of the shaper, so the loop gain in the signal band
* no longer rests on R1 and the strip keeps no charge. Its gate sits one VSG below vdd,
* between the limits of the two cascodes at every corner.
xdriver drive stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.25 nf=30 ad=8.7 as=8.7 pd=77.4 ps=77.4  $ gm/ID 14 at L 0.25, pfet tt, 23 uA with the shift current
xdriver_sink drive nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ 4 nbias units
xcomp_res stage1 comp_mid vss sky130_fd_pr__res_high_po w=0.35 l=3  $ 2.8 kOhm, near 1/gm of the driver
xcc comp_mid drive sky130_fd_pr__cap_mim_m3_1 w=70 l=70  $ 9.8 pF, margin at Cd = 0 on the extracted block, whose folding nodes carry 1.5 pF of wiring
* The loop now holds the driver output at a few ohms, so R1 would see no source
* resistance. The series resistor restores the 8 kOhm that the shaper was sized for,
* in poly that tracks R1.
xoutput_res drive csa_out vss sky130_fd_pr__res_high_po w=1.41 l=34.5  $ 8 kOhm
* The resistor is shorted while FS is high. C1 charges through it while vref_sh still
* moves, and the drop would be left on C1 when FS falls.
xfs_output drive fs csa_out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ below 1 kOhm at 0.65 V

* CASCODE BIAS
* Each cascode gate is a diode standing on a poly resistor, so the folding nodes sit
* 5 uA times R_n above vss.
xbias_nsource cascode_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ one pbias unit
xbias_ndiode cascode_n cascode_n cascode_n_foot vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ near the cascode's density, and the unit of the Rf replica taps
xbias_nres cascode_n_foot vss vss sky130_fd_pr__res_high_po w=0.35 l=97.2  $ 96 kOhm, folding nodes at 0.5 V
xbias_psink cascode_p nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ one nbias unit
xbias_pdiode cascode_p cascode_p cascode_p_head vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28  $ half the PMOS cascode
xbias_pres vdd cascode_p_head vss sky130_fd_pr__res_high_po w=0.35 l=75  $ 80 kOhm, 0.36 V across each load

* FEEDBACK
* Rf returns to the driver output through a 0.3 V poly level shift. IN stays at
* vref_csa, and the output idles 0.3 V higher, which leaves the sinks room for their
* degeneration. The shift current comes out of the output, so its sink is degenerated
* to keep its noise low.
* While FS is high the loop closes through the shift resistor onto the strip, which
* puts a pole near 100 kHz inside the loop of the two-stage amplifier. The capacitor
* across the shift resistor adds a zero well below crossover, so the loop settles on
* 20 pF instead of cycling.
xcf_1 in drive sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3  $ Cf 0.85 pF with its edge, one unit inside a dummy ring; centres the extracted gain over the corners
xrf shift feedback_gate in vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak inversion, same as the replica
xshift_res drive shift vss sky130_fd_pr__res_high_po w=0.35 l=94  $ 100 kOhm, 0.3 V at 3 uA
xshift_cap drive shift sky130_fd_pr__cap_mim_m3_1 w=41 l=41  $ 3.3 pF, keeps its zero below the FS loop crossover with the 9.8 pF Miller capacitor
xshift_sink shift sink_gate shift_foot vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=12 ad=3.48 as=3.48 pd=30.96 ps=30.96  $ same as the sink reference
xshift_sink_res shift_foot vss vss sky130_fd_pr__res_high_po w=0.35 l=92  $ 98 kOhm, 3.3 uA
xreset shift fs in vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ fast-settle switch
xreset_dummy in fs_b in vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as wide as the switch, most of whose charge lands on the strip at the FS edge

* RF REPLICA
* Stacks of single fingers keep the 1/10000 ratio free of threshold shifts with L,
* so I_F tracks the unit current and less than 1 nA reaches vref_csa.
xtap_1 replica_tap cascode_n tap_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one finger of the cascode bias diode
xtap_2 tap_1 cascode_n tap_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one finger of the cascode bias diode
xtap_3 tap_2 cascode_n tap_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one finger of the cascode bias diode
xtap_4 tap_3 cascode_n tap_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one finger of the cascode bias diode
xtap_5 tap_4 cascode_n tap_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one finger of the cascode bias diode
xtap_6 tap_5 cascode_n cascode_n_foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one finger of the cascode bias diode
* While FS is high four nbias units in series add about 0.9 uA to the tap, so the tap
* node and the Rf gate settle within the interval. The boost returns to vss rather than
* to the cascode bias foot, because a shift of the folding nodes moves the OTA offset.
* The precharge copy then sits some 40 mV high, and the replica pulls the gate back
* within a few microseconds after FS falls.
xtap_boost_switch replica_tap fs tap_boost_top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch
xtap_boost_idle tap_boost_top fs_b vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ keeps the stack conducting after FS, so nbias sees no step
xtap_boost_1 tap_boost_top nbias tap_boost_1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ one nbias unit, four in series
xtap_boost_2 tap_boost_1 nbias tap_boost_2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ one nbias unit, four in series
xtap_boost_3 tap_boost_2 nbias tap_boost_3 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ one nbias unit, four in series
xtap_boost_4 tap_boost_3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ one nbias unit, four in series
xtap_diode replica_tap replica_tap vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=24 ad=6.96 as=6.96 pd=61.92 ps=61.92  $ 100 nA, weak inversion
xreplica_source_1 replica_1 replica_tap vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one finger of the tap diode
xreplica_source_2 replica_2 replica_tap replica_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one finger of the tap diode
xreplica_source_3 replica_3 replica_tap replica_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one finger of the tap diode
xreplica_source_4 replica_4 replica_tap replica_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one finger of the tap diode
xreplica_source_5 replica_5 replica_tap replica_4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one finger of the tap diode
xreplica_source_6 replica_6 replica_tap replica_5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one finger of the tap diode
xreplica_source_7 replica_7 replica_tap replica_6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one finger of the tap diode
xreplica_source_8 replica_8 replica_tap replica_7 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one finger of the tap diode
xreplica_source_9 replica_9 replica_tap replica_8 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one finger of the tap diode
xreplica_source_10 feedback_gate replica_tap replica_9 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one finger of the tap diode
xreplica feedback_gate feedback_gate vref_csa vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same as Rf

* RF GATE PRECHARGE
* At 0.5 nA the replica needs tens of microseconds to lift the gate from vss, so a
* short-channel copy with its source on the shift node drives it while FS is high.
xprecharge_source precharge_gate replica_tap vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=12 ad=3.48 as=3.48 pd=30.96 ps=30.96  $ half the tap diode
xprecharge precharge_gate precharge_gate shift vss sky130_fd_pr__nfet_01v8 w=330 l=0.5 nf=330 ad=95.7 as=95.7 pd=851.4 ps=851.4  $ wide enough that the precharge lands about 10 mV above the Rf gate
* A second copy of the precharge current is mirrored down and drawn from the shift
* node. The sink is one finger wider than its diode, so while FS is high, with both
* copies boosted, the shift holds drive a few millivolts higher than it will need. Rf then
* starts to carry the detector leakage when FS falls, instead of leaving it on Cf.
xreturn_source return_gate replica_tap vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=12 ad=3.48 as=3.48 pd=30.96 ps=30.96  $ same as the precharge source
xreturn_diode return_gate return_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ weak inversion, eight unit fingers
xreturn_sink shift return_gate vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 nf=9 ad=2.61 as=2.61 pd=23.22 ps=23.22  $ nine of the diode's fingers, an eighth over the precharge
xprecharge_switch feedback_gate fs precharge_gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, to keep its charge off the gate

* REFERENCE FILTER
* The noise of vref_csa reaches the output as the pair's own would, and the bias
* filter leaves 13 nV/rtHz at 100 kHz. A weak-inversion pair of about 500 MOhm and 20 pF
* bring it below 0.5 nV/rtHz. The pair gate draws no current, so the stack drops nothing,
* and FS charges the capacitor through a bypass. Only two devices hang on the Rf gate,
* because every femtofarad there slows the replica after FS.
xreference_1 vref_csa feedback_gate reference_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 270 MOhm near vref_csa, a fifth of the Rf current
xreference_2 reference_1 feedback_gate reference vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as reference_1
xreference_cap reference vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pF
xreference_bypass vref_csa fs reference vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ 23 pF in tens of ns from the fast divider
xreference_dummy reference fs_b reference vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half the bypass

* POWER DOWN
xoff_out drive pe_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds IN at vss through the reset switch
xoff_reference reference pe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tie
xoff_shift shift pe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tie
xoff_tail tail pe_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ tie
xoff_fold_out fold_out pe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tie
xoff_fold_mirror fold_mirror pe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tie
xoff_sink_gate sink_gate pe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tie
xoff_sink_boost sink_boost pe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tie
xoff_cascode_n cascode_n pe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tie
xoff_gate feedback_gate pe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, to keep leakage off the gate
xoff_precharge precharge_gate pe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tie
xoff_return return_gate pe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tie
xoff_mirror mirror pe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ tie
xoff_head_out head_out pe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ tie
xoff_stage1 stage1 pe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ turns the driver off
xoff_head_mirror head_mirror pe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ tie
xoff_cascode_p cascode_p pe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ tie
xoff_tap replica_tap pe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, on a 100 nA node

.ends bs_csa
