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
xr1 csa_out r1_tap vss sky130_fd_pr__res_high_po w=1.41 l=268.2  $ 62.3 kOhm, with the CSA's 8 kOhm sets the peaking time of the extracted chain
xr1_end r1_tap input vss sky130_fd_pr__res_high_po w=1.41 l=13  $ 3 kOhm left during FS
xc1_1 input x sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3  $ C1 20.5 pF, 24 units of the Cf size, matched to C2 in one array with a dummy ring
xc1_2 input x sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_3 input x sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_4 input x sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_5 input x sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_6 input x sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_7 input x sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_8 input x sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_9 input x sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_10 input x sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_11 input x sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_12 input x sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_13 input x sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_14 input x sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_15 input x sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_16 input x sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_17 input x sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_18 input x sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_19 input x sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_20 input x sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_21 input x sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_22 input x sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_23 input x sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_24 input x sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xfs_r1 csa_out fs r1_tap vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ shorts R1 during FS, csa_out near 0.65 V

* FEEDBACK
xc2_1 x shout sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3  $ C2 7.7 pF, 9 units; the gain C1/C2 puts the chain near 1.18 mV/fC
xc2_2 x shout sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc2_3 x shout sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc2_4 x shout sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc2_5 x shout sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc2_6 x shout sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc2_7 x shout sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc2_8 x shout sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc2_9 x shout sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xrp shout mirror_in vss sky130_fd_pr__res_high_po w=1.41 l=141.3  $ Rp 32.9 kOhm, R2 is 6 times Rp, 197 kOhm

* PEAKING TIME SELECT
* Three eighths more C1 and C2 is switched in at X, which holds still at vref_sh, so
* the switches carry signal at one fixed voltage. The step is that wide so that a part
* with high passives keeps margin below 2.5 us at TS = 0 and a fast cold part keeps it
* above 1.6 us at TS = 1. Unused, each part is shorted on itself.
xc1_ts_1 input c1_ts sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3  $ 3/8 of C1, 9 units
xc1_ts_2 input c1_ts sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_ts_3 input c1_ts sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_ts_4 input c1_ts sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_ts_5 input c1_ts sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_ts_6 input c1_ts sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_ts_7 input c1_ts sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_ts_8 input c1_ts sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc1_ts_9 input c1_ts sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xts_c1_n c1_ts ts x vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64  $ 8 reference gates, X sits in the dead band
xts_c1_p c1_ts ts_b x vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28  $ 8 reference gates
xts_c1_off_n c1_ts ts_b input vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ carries no signal
xts_c1_off_p c1_ts ts input vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ carries no signal
xc2_ts_1 shout c2_ts sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3  $ 3/8 of C2, 3.375 units
xc2_ts_2 shout c2_ts sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc2_ts_3 shout c2_ts sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xc2_ts_small shout c2_ts sky130_fd_pr__cap_mim_m3_1 w=12.43 l=12.43  $ 0.375 unit, so C2's part is 3/8 of C1's
xts_c2_n c2_ts ts x vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32  $ 4 reference gates
xts_c2_p c2_ts ts_b x vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64  $ 4 reference gates
xts_c2_off_n c2_ts ts_b shout vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ carries no signal
xts_c2_off_p c2_ts ts shout vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ carries no signal

* OTA
xpair_x fold x tail vss sky130_fd_pr__nfet_01v8 w=144 l=3 nf=144 ad=41.76 as=41.76 pd=371.52 ps=371.52  $ gm/ID 20 at L 3, nfet tt, 21.7 uA; 432 um2 for flicker
xpair_ref stage1 vref_sh tail vss sky130_fd_pr__nfet_01v8 w=144 l=3 nf=144 ad=41.76 as=41.76 pd=371.52 ps=371.52  $ as pair_x
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=18 ad=5.22 as=5.22 pd=46.44 ps=46.44  $ 9 nbias units, 43 uA, for in-band noise at the larger Cc
xload_diode fold fold vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=2 nf=36 ad=10.44 as=10.44 pd=92.88 ps=92.88  $ gm/ID 10 at L 2, pfet tt; no room for degeneration above fold
xload stage1 fold vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=2 nf=36 ad=10.44 as=10.44 pd=92.88 ps=92.88  $ gm/ID 10 at L 2, pfet tt
xdrive shout stage1 drive_top vdd sky130_fd_pr__pfet_01v8 w=108 l=2 nf=108 ad=31.32 as=31.32 pd=278.64 ps=278.64  $ 3 loads, 55 uA at the balance of stage1
xdrive_run drive_top fs vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=12 ad=6.96 as=6.96 pd=54.96 ps=54.96  $ off during FS, 4 mV at 55 uA
* The sink is steered to vdd during FS rather than cut off, so its channel charge
* never moves and nbias sees no step when FS falls.
xsink sink_drain nbias sink_foot vss sky130_fd_pr__nfet_01v8 w=78 l=2 nf=78 ad=22.62 as=22.62 pd=201.24 ps=201.24  $ class-A sink, 55 uA; at 37 uA the drive nearly cut off at 100 MIPs and the loop rang on CL
xsink_r sink_foot vss vss sky130_fd_pr__res_high_po w=4.28 l=20  $ 1.6 kOhm, 90 mV, halves the sink's noise current
xsink_run_n sink_drain fs_b shout vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64  $ SHOUT sits near the dead band, so a wide gate
xsink_run_p sink_drain fs shout vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=32 ad=9.28 as=9.28 pd=82.56 ps=82.56  $ twice the NMOS half
xsink_idle sink_drain fs vdd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ takes the sink current during FS
* Rz is opened and comp tied to vss while PE is low, so Cc wakes near its final charge
* and the follower does not have to move it by 2 V.
xrz_run stage1 pe rz_top vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32  $ about 150 Ohm at stage1, small against Rz
xrz rz_top comp vss sky130_fd_pr__res_high_po w=0.35 l=2.2  $ 2.7 kOhm, moves the zero left
xcc comp shout sky130_fd_pr__cap_mim_m3_1 w=109.5 l=109.5  $ 24 pF, sets the OTA's noise bandwidth; more slows the peak at ss_hot
xcl shout vss sky130_fd_pr__cap_mim_m3_1 w=109.5 l=109.5  $ 24 pF, holds the output stage's noise floor above 1 MHz

* FAST SETTLE
* While FS is high the output stage is cut off, X is held at vref_sh and SHOUT is
* pulled to mirror_in through 1.2 kOhm, so C1 and C2 charge to their final voltages.
* Stage1 is held at fold, so the output stage returns at its own balance when FS falls.
* Any current added to fold during FS moves that balance and leaves a step at X.
xfs_x_n x fs vref_sh vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28  $ 8 reference gates, charges C1 and C2 in 0.3 us
xfs_x_p x fs_b vref_sh vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=32 ad=18.56 as=18.56 pd=146.56 ps=146.56  $ 8 reference gates
xfs_stage1_n stage1 fs fold vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32  $ holds stage1 at the balance point and carries Cc's charge
xfs_stage1_p stage1 fs_b fold vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ pulls stage1 down from vdd at power-up
* The follower alone slews SHOUT's load at PE rise, which drags vref_sh through C2
* for 2 us. A short device on the follow gate adds its current while FS is high.
xfollow_boost mirror_in follow boost_top vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32  $ gm/ID 4 at L 1, pfet ss_hot, 25 uA; wider moves the follow gate so far that FS release dips the baseline
xfollow_boost_run boost_top fs_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64  $ on during FS only
xfs_rp_r shout fs_rp vss sky130_fd_pr__res_high_po w=1.41 l=4  $ 1.2 kOhm, isolates the follower from the load
xfs_rp_n fs_rp fs mirror_in vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ near the baseline; wider switches dip the baseline by their charge when FS falls
xfs_rp_p fs_rp fs_b mirror_in vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32  $ near the baseline; wider switches dip the baseline by their charge when FS falls

* DEMAGNIFIER
* A flipped voltage follower holds mirror_in, the baseline, at the source-gate voltage
* of the common-gate stage. mirror_in takes the common-gate current from the follower
* and from the add source, so the follower carries only 0.53 uA less the Rp current,
* and a copy of it, divided by six, reaches X. R2 is 6 Rp.
* The common-gate stage takes its gate from pe_b, which is vss while PE is high, so
* that it cannot conduct from the held-up follow node while PE is low.
* Its drain reaches follow through a folded NMOS cascode, so its VSD is mirror_in less
* the cascode's bias, about 0.6 to 0.7 V, and does not shrink as VDD lifts follow.
xcommon_gate cg_out pe_b mirror_in vdd sky130_fd_pr__pfet_01v8 w=6 l=4 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48  $ gm/ID 12 at 0.93 uA, pfet tt; 24 um2 for flicker, since its noise is the baseline's
* While FS is high the common-gate current is steered straight onto follow. Through the
* fold only the half add source's 0.19 uA can lift follow, so after the boosted start-up
* overshoots, the follower stayed on and mirror_in stayed high for over 10 us.
xcg_run cg_drain fs_b cg_out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ on after FS
xcg_fs follow fs cg_out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ on during FS
xfold_cascode follow cas_gate cg_drain vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.19 uA, the current of the half add source that folds back through it
* The cascode gate stands on two diodes fed from nbias through a small mirror. It does
* not come from mirror_in, so the loop has no second state with mirror_in at vss and
* the follower off. The add source's gates take about 3 us to come up, too slow to feed
* it, and pbias is kept out of this block, since its route picked up the FS edge and
* kicked the CSA's tail.
xcas_sink cas_ref nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, about 0.3 uA
xcas_ref cas_ref cas_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, so cas_gate is up soon after nbias
xcas_source cas_gate cas_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as cas_ref
xcas_diode cas_gate cas_gate cas_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the cascode, so cg_drain sits at cas_mid
xcas_foot cas_mid cas_mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32  $ 0.44 to 0.55 V, below follow at 1.71 V hot and above the sinks' 0.3 V
xfollow mirror_in follow vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ 0.53 uA standing, 15 uA at 100 MIPs; long, for its match to the copy
xcopy out_diode follow vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ as the follower
* The output mirror runs at 90 nA a unit at rest and 2.5 uA at 100 MIPs. Its poly keeps
* the ratio at the top, and the units stay small for speed at 1 MIP.
xout_diode0 out_diode out_diode od_foot0 vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32  $ 6 units of out, gm/ID 23 at rest, nfet tt
xout_diode1 out_diode out_diode od_foot1 vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xout_diode2 out_diode out_diode od_foot2 vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xout_diode3 out_diode out_diode od_foot3 vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xout_diode4 out_diode out_diode od_foot4 vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xout_diode5 out_diode out_diode od_foot5 vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xout x out_diode out_foot vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32  $ 1/6 of out_diode, the demagnification
xod_r0 od_foot0 vss vss sky130_fd_pr__res_high_po w=0.35 l=70  $ 71 kOhm, 0.18 V at 2.5 uA
xod_r1 od_foot1 vss vss sky130_fd_pr__res_high_po w=0.35 l=70
xod_r2 od_foot2 vss vss sky130_fd_pr__res_high_po w=0.35 l=70
xod_r3 od_foot3 vss vss sky130_fd_pr__res_high_po w=0.35 l=70
xod_r4 od_foot4 vss vss sky130_fd_pr__res_high_po w=0.35 l=70
xod_r5 od_foot5 vss vss sky130_fd_pr__res_high_po w=0.35 l=70
xout_r out_foot vss vss sky130_fd_pr__res_high_po w=0.35 l=70

* STANDING CURRENTS
* Every standing current is a poly-degenerated unit on nbias, 0.19 uA at 0.18 V, so the
* common-gate current carries nbias noise divided by gm R (about 4) and the devices'
* own noise as that of their poly. Six units sink from cg_drain, one comes back through
* the cascode from a half add source, and two feed the add source, so nbias noise leaves
* the same current at X through the follower path (three units over six) as through the
* cancelling source (two units over four), and cancels.
xfvf_sink0 cg_drain nbias fvf_foot0 vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32  $ unit, gm/ID 22 at L 4, nfet tt
xfvf_sink1 cg_drain nbias fvf_foot1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xfvf_sink2 cg_drain nbias fvf_foot2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xfvf_sink3 cg_drain nbias fvf_foot3 vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xfvf_sink4 cg_drain nbias fvf_foot4 vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xfvf_r0 fvf_foot0 vss vss sky130_fd_pr__res_high_po w=0.35 l=977  $ 0.97 MOhm
xfvf_r1 fvf_foot1 vss vss sky130_fd_pr__res_high_po w=0.35 l=977
xfvf_r2 fvf_foot2 vss vss sky130_fd_pr__res_high_po w=0.35 l=977
xfvf_r3 fvf_foot3 vss vss sky130_fd_pr__res_high_po w=0.35 l=977
xfvf_r4 fvf_foot4 vss vss sky130_fd_pr__res_high_po w=0.35 l=977
xfvf_sink5 cg_drain nbias fvf_foot5 vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xfvf_r5 fvf_foot5 vss vss sky130_fd_pr__res_high_po w=0.35 l=977
xadd_sink0 add_gate nbias add_foot0 vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xadd_sink1 add_gate nbias add_foot1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xadd_r0 add_foot0 vss vss sky130_fd_pr__res_high_po w=0.35 l=977
xadd_r1 add_foot1 vss vss sky130_fd_pr__res_high_po w=0.35 l=977
xadd_diode add_gate add_gate add_diode_top vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=24 ad=6.96 as=6.96 pd=61.92 ps=61.92  $ gm/ID 17 at L 2, pfet tt, 0.37 uA
xadd_diode_r vdd add_diode_top vss sky130_fd_pr__res_high_po w=0.35 l=215  $ 0.22 MOhm, 80 mV, as much as mirror_in leaves at ss_cold
xadd mirror_in add_gate add_top vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=24 ad=6.96 as=6.96 pd=61.92 ps=61.92  $ as add_diode
xadd_r vdd add_top vss sky130_fd_pr__res_high_po w=0.35 l=215  $ as add_diode_r
xfvf_source follow add_gate fvf_source_top vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=12 ad=3.48 as=3.48 pd=30.96 ps=30.96  $ half of add_diode, 0.19 uA, the cascode's current
xfvf_source_r vdd fvf_source_top vss sky130_fd_pr__res_high_po w=0.35 l=430  $ twice add_diode_r
xcancel x add_gate cancel_top vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48  $ 1/4 of add_diode, 93 nA, cancels the standing current of out
xcancel_r vdd cancel_top vss sky130_fd_pr__res_high_po w=0.35 l=760  $ 4 times add_diode_r, less 12% for the drain voltage of the cancelling source

* POWER DOWN
xoff_comp comp pe_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ tie
xoff_shout shout pe_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ tie
xoff_tail tail pe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tie
xoff_out_diode out_diode pe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tie
xoff_add_gate add_gate pe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ tie
xoff_stage1 stage1 pe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ tie
xoff_fold fold pe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ tie
xoff_cas_ref cas_ref pe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tie
xoff_cas_gate cas_gate pe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tie
xoff_cg_drain cg_drain pe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tie
xoff_follow follow pe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ tie
xoff_drive_top drive_top pe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ tie

.ends bs_shaper
