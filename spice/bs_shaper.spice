.subckt bs_shaper csa_out shout vref_sh pbias nbias pe fs ts vdd vss

* CONTROL INVERTERS
xpe_inv_n pe_b pe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic size
xpe_inv_p pe_b pe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ logic size
xfs_inv_n fs_b fs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic size
xfs_inv_p fs_b fs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ logic size
xts_inv_n ts_b ts vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic size
xts_inv_p ts_b ts vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ logic size

* INPUT NETWORK
* FS shorts all of R1 but its last 3 kOhm, which keeps C1 from loading the CSA's
* output directly. C1 must follow csa_out and X within millivolts when FS falls,
* since any charge left on it comes out as a slow pulse at SHOUT.
xr1 csa_out r1_tap vss sky130_fd_pr__res_high_po w=1.41 l=300.2  $ 69.7 kOhm, with the CSA's 8 kOhm sets the peaking time
xr1_end r1_tap input vss sky130_fd_pr__res_high_po w=1.41 l=13  $ 3 kOhm left during FS
xc1 input x sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ C1 20 pF
xfs_r1 csa_out fs r1_tap vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ shorts R1 during FS, csa_out near 0.65 V

* FEEDBACK
xc2 x shout sky130_fd_pr__cap_mim_m3_1 w=60.8 l=60.8  $ C2 7.4 pF, sets the gain C1/C2 so the chain lands near 1.18 mV/fC
xrp shout mirror_in vss sky130_fd_pr__res_high_po w=1.41 l=235.3  $ Rp 54.6 kOhm, R2 is 4 times Rp, R2 C2 as before

* PEAKING TIME SELECT
* A third more C1 and C2 is switched in at X, which holds still at vref_sh, so the
* switches carry signal at one fixed voltage. A third rather than 31% makes up for the
* OTA's fixed delay. Unused, each part is shorted on itself.
xc1_ts input c1_ts sky130_fd_pr__cap_mim_m3_1 w=57.4 l=57.4  $ a third of C1
xts_c1_n c1_ts ts x vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64  $ 8 reference gates, X sits in the dead band
xts_c1_p c1_ts ts_b x vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28  $ 8 reference gates
xts_c1_off_n c1_ts ts_b input vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ carries no signal
xts_c1_off_p c1_ts ts input vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ carries no signal
xc2_ts shout c2_ts sky130_fd_pr__cap_mim_m3_1 w=35.0 l=35.0  $ a third of C2
xts_c2_n c2_ts ts x vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32  $ 4 reference gates
xts_c2_p c2_ts ts_b x vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64  $ 4 reference gates
xts_c2_off_n c2_ts ts_b shout vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ carries no signal
xts_c2_off_p c2_ts ts shout vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ carries no signal

* OTA
xpair_x fold x tail vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=48 ad=13.92 as=13.92 pd=123.84 ps=123.84  $ gm/ID 20 at L 2, nfet tt, 10 uA
xpair_ref stage1 vref_sh tail vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=48 ad=13.92 as=13.92 pd=123.84 ps=123.84  $ gm/ID 20 at L 2, nfet tt
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ 4 nbias units
xload_diode fold fold vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28  $ gm/ID 10 at L 2, pfet tt
xload stage1 fold vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28  $ gm/ID 10 at L 2, pfet tt
xdrive shout stage1 drive_top vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=48 ad=13.92 as=13.92 pd=123.84 ps=123.84  $ 3 loads, matches the sink
xdrive_run drive_top fs vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64  $ off during FS, 4 mV at 30 uA
* The sink is steered to vdd during FS rather than cut off, so its channel charge
* never moves and nbias sees no step when FS falls.
xsink sink_drain nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=12 ad=3.48 as=3.48 pd=30.96 ps=30.96  $ 6 nbias units, the class-A sink
xsink_run_n sink_drain fs_b shout vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64  $ SHOUT sits near the dead band, so a wide gate
xsink_run_p sink_drain fs shout vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=32 ad=9.28 as=9.28 pd=82.56 ps=82.56  $ twice the NMOS half
xsink_idle sink_drain fs vdd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ takes the sink current during FS
xrz stage1 comp vss sky130_fd_pr__res_high_po w=0.35 l=5  $ 5.9 kOhm, moves the zero left
xcc comp shout sky130_fd_pr__cap_mim_m3_1 w=77.5 l=77.5  $ 12 pF, sets the OTA's noise bandwidth
xcl shout vss sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2  $ 8 pF, holds the output stage's noise

* FAST SETTLE
* While FS is high the output stage is cut off, X is held at vref_sh and SHOUT is
* pulled to mirror_in through 5 kOhm, so C1 and C2 charge to their final voltages.
* Stage1 is held at fold, so the output stage returns at its own balance when FS falls.
xfs_x_n x fs vref_sh vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28  $ 8 reference gates, charges C1 and C2 in 0.3 us
xfs_x_p x fs_b vref_sh vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=32 ad=18.56 as=18.56 pd=146.56 ps=146.56  $ 8 reference gates
xfold_boost boost nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32  $ 2 nbias units, keep fold low against the Miller current
xfold_boost_switch fold fs boost vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ on during FS only
xfold_boost_idle boost fs_b vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ keeps the boost conducting after FS, so nbias sees no step
xfs_stage1_n stage1 fs fold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds stage1 at the balance point
xfs_stage1_p stage1 fs_b fold vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ pulls stage1 down from vdd at power-up
xfs_rp_r shout fs_rp vss sky130_fd_pr__res_high_po w=0.35 l=4  $ 4.9 kOhm, isolates the follower from the load
xfs_rp_n fs_rp fs mirror_in vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ near the baseline
xfs_rp_p fs_rp fs_b mirror_in vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32  $ near the baseline

* DEMAGNIFIER
* A flipped voltage follower holds mirror_in, the baseline, at the source-gate voltage
* of the common-gate stage. The follower source carries the standing current less the
* Rp current, and its copy, divided by the output mirror, reaches X.
* The common-gate stage takes its gate from pe_b, which is vss while PE is high, so
* that it cannot conduct from the held-up follow node while PE is low.
xcommon_gate follow pe_b mirror_in vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ gm/ID 10 at L 2, pfet tt, body effect lifts the baseline, 1.25 uA
xfollow mirror_in follow vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48  $ gm/ID 14 at L 2, pfet tt, 1.25 uA, up to 17 uA
xfollow_sink follow sink_ref follow_foot vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ same as sink_ref
xfollow_sink_r follow_foot vss vss sky130_fd_pr__res_high_po w=0.35 l=158.3  $ same as sink_ref
xcopy out_diode follow vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48  $ same as the follower source
xout_diode0 out_diode out_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ 4 units of xout, gm/ID 12 at L 16, nfet tt
xout_diode1 out_diode out_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ unit of xout
xout_diode2 out_diode out_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ unit of xout
xout_diode3 out_diode out_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ unit of xout
xout x out_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ 1/4 of out_diode, the demagnification
xcancel x ref_p cancel_foot1 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/32 of ref_p, cancels the standing current of xout
xcancel_r1 cancel_foot2 cancel_foot1 vss sky130_fd_pr__res_high_po w=0.35 l=158.3  $ four units long, in series
xcancel_r2 cancel_foot3 cancel_foot2 vss sky130_fd_pr__res_high_po w=0.35 l=158.3  $ four units long, in series
xcancel_r3 cancel_foot4 cancel_foot3 vss sky130_fd_pr__res_high_po w=0.35 l=158.3  $ four units long, in series
xcancel_r4 vdd cancel_foot4 vss sky130_fd_pr__res_high_po w=0.35 l=158.3  $ four units long, in series

* REFERENCES
* pbias is left unconnected. Every current here derives from nbias, so the standing
* currents of the demagnifier cancel without relying on the match of the two bias outputs.
xref_feed ref_p nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32  $ 2 nbias units, more than one to dilute their flicker
* Ratioed devices here are repeated units of the device they are compared with: the
* kit's corner models move one instance of many fingers by 2 to 3% against one finger,
* and the standing currents must cancel at X within a few nA.
xref_p0 ref_p ref_p ref_p_foot vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8  $ 32 units of xcancel, gm/ID 12 at L 2, pfet tt, 10 uA
xref_p1 ref_p ref_p ref_p_foot vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8  $ 8 units
xref_p2 ref_p ref_p ref_p_foot vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8  $ 8 units
xref_p3 ref_p ref_p ref_p_foot vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8  $ 8 units
xref_p_r1 vdd ref_p_foot vss sky130_fd_pr__res_high_po w=0.35 l=39.4  $ unit, 40 kOhm, in parallel
xref_p_r2 vdd ref_p_foot vss sky130_fd_pr__res_high_po w=0.35 l=39.4  $ unit, 40 kOhm, in parallel
xsink_feed0 sink_ref ref_p sink_feed_foot1 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 4 units, 1/8 of ref_p, 1.25 uA
xsink_feed1 sink_ref ref_p sink_feed_foot1 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit
xsink_feed2 sink_ref ref_p sink_feed_foot1 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit
xsink_feed3 sink_ref ref_p sink_feed_foot1 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit
xsink_feed_r1 sink_feed_foot2 sink_feed_foot1 vss sky130_fd_pr__res_high_po w=0.35 l=39.4  $ unit, in series
xsink_feed_r2 sink_feed_foot3 sink_feed_foot2 vss sky130_fd_pr__res_high_po w=0.35 l=39.4  $ unit, in series
xsink_feed_r3 sink_feed_foot4 sink_feed_foot3 vss sky130_fd_pr__res_high_po w=0.35 l=39.4  $ unit, in series
xsink_feed_r4 vdd sink_feed_foot4 vss sky130_fd_pr__res_high_po w=0.35 l=39.4  $ unit, in series
xsink_ref sink_ref sink_ref sink_ref_foot vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ gm/ID 9 at L 8, nfet tt
xsink_ref_r sink_ref_foot vss vss sky130_fd_pr__res_high_po w=0.35 l=158.3  $ 160 kOhm, 0.2 V

* POWER DOWN
xoff_shout shout pe_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ tie
xoff_tail tail pe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tie
xoff_out_diode out_diode pe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tie
xoff_sink_ref sink_ref pe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tie
xoff_stage1 stage1 pe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ tie
xoff_fold fold pe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ tie
xoff_follow follow pe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ tie
xoff_ref_p ref_p pe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ tie
xoff_drive_top drive_top pe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ tie

* WIRE LOADS
cwire_x x vss 12f
cwire_shout shout vss 15f
cwire_input input vss 10f
cwire_mirror_in mirror_in vss 6f
cwire_follow follow vss 5f
cwire_out_diode out_diode vss 4f
cwire_stage1 stage1 vss 5f
cwire_fold fold vss 4f
cwire_tail tail vss 3f
cwire_comp comp vss 3f
cwire_ref_p ref_p vss 4f
cwire_sink_ref sink_ref vss 3f
cwire_drive_top drive_top vss 3f
cwire_sink_drain sink_drain vss 4f
cwire_fs_rp fs_rp vss 2f
cwire_c1_ts c1_ts vss 6f
cwire_c2_ts c2_ts vss 4f
cwire_boost boost vss 2f
.ends bs_shaper
