.subckt bs_bias pe fs pbias nbias vref_csa vref_sh vdd vss

* CONTROL INVERTERS
xpeinv peb pe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xpeinvp peb pe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up, one 1 um finger
xfsinv fsb fs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xfsinvp fsb fs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up, one 1 um finger

* BOOST PULSE
* boost is high from the rise of PE until pe_delayed crosses the NOR threshold,
* about 0.6 us later. The NOR inputs on pe_delayed are long to limit the crossbar
* current while pe_delayed ramps.
xdelaysupply delay_top peb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xrdelay delay_top pe_delayed vss sky130_fd_pr__res_high_po w=0.35 l=2600 $ 2.4 MOhm, with delaycap 0.6 us to the NOR threshold
xdelaycap vss pe_delayed vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8 $ MOS capacitor, 0.8 pF
xdelayreset pe_delayed peb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, rearms the pulse while PE is low
xboostpullup1 boost_mid peb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one 1 um finger
xboostpullup2 boost_raw pe_delayed boost_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits crossbar current
xboostpulldown1 boost_raw peb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xboostpulldown2 boost_raw pe_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits crossbar current
xboostinv1 boostb boost_raw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, squares the edge
xboostinv1p boostb boost_raw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up, one 1 um finger
xboostinv2 boost boostb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xboostinv2p boost boostb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up, one 1 um finger

* BETA MULTIPLIER
* Four cores of 0.625 uA in parallel, every device repeated as its own instance. This
* halves the flicker of the core. Wider single instances (nf of 4 and 32) moved the
* current by -9% at ss_cold and +7% at ff_hot, because the corner models shift an
* instance by its finger count.
xcorep1_1 gate_n gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.625 uA, gm/ID 9.7 at L 2, pfet tt
xcorep1_2 gate_n gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.625 uA, gm/ID 9.7 at L 2, pfet tt
xcorep1_3 gate_n gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.625 uA, gm/ID 9.7 at L 2, pfet tt
xcorep1_4 gate_n gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.625 uA, gm/ID 9.7 at L 2, pfet tt
xcorep2_1 gate_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches corep1
xcorep2_2 gate_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches corep1
xcorep2_3 gate_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches corep1
xcorep2_4 gate_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches corep1
xcoren1_1 gate_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.625 uA/um, gm/ID 16.5 at L 2, nfet tt
xcoren1_2 gate_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.625 uA/um, gm/ID 16.5 at L 2, nfet tt
xcoren1_3 gate_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.625 uA/um, gm/ID 16.5 at L 2, nfet tt
xcoren1_4 gate_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.625 uA/um, gm/ID 16.5 at L 2, nfet tt
xcoren2_1 gate_p gate_n degeneration vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64 $ 8 times coren1, gm/ID 22 at L 2, nfet tt
xcoren2_2 gate_p gate_n degeneration vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64 $ 8 times coren1, gm/ID 22 at L 2, nfet tt
xcoren2_3 gate_p gate_n degeneration vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64 $ 8 times coren1, gm/ID 22 at L 2, nfet tt
xcoren2_4 gate_p gate_n degeneration vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64 $ 8 times coren1, gm/ID 22 at L 2, nfet tt
xdegeneration_1 degeneration vss vss sky130_fd_pr__res_high_po w=1.41 l=613 $ 142 kOhm each, 2.5 uA in all
xdegeneration_2 degeneration vss vss sky130_fd_pr__res_high_po w=1.41 l=613 $ 142 kOhm each, 2.5 uA in all
xdegeneration_3 degeneration vss vss sky130_fd_pr__res_high_po w=1.41 l=613 $ 142 kOhm each, 2.5 uA in all
xdegeneration_4 degeneration vss vss sky130_fd_pr__res_high_po w=1.41 l=613 $ 142 kOhm each, 2.5 uA in all

* START-UP
* The bleed holds start low whenever the core is off, also in an operating point
* with PE high, so the core cannot rest at zero current. It draws 0.1 uA.
xstartenable start_supply peb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xstart gate_n start start_supply vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, kick ends as start rises
xstartsense start gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short copy of corep2, outpulls the bleed sixfold
xstartreset start peb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xstartbleed1 start diode_sh bleed vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longest channel, 0.1 uA with startbleed2
xstartbleed2 bleed diode_sh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as startbleed1

* OUTPUT BRANCHES
* Each diode is two units at 10 uA, which halves its flicker power and its output
* resistance.
xsourcen_1 drive_n gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64 $ pbias unit, 8 times one corep2, 5 uA
xsourcen_2 drive_n gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64 $ as sourcen_1
xdioden_1 drive_n drive_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ nbias unit, gm/ID 9.8 at L 2, nfet tt
xdioden_2 drive_n drive_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ as dioden_1
xsinkp_1 drive_p gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64 $ 8 times one coren1, 5 uA, drain near the 0.66 V of coren1
xsinkp_2 drive_p gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64 $ as sinkp_1
xdiodep_1 drive_p drive_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64 $ pbias unit, gm/ID 9.7 at L 2, pfet tt
xdiodep_2 drive_p drive_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64 $ as diodep_1

* BOOST BRANCHES
* During boost the output branches run at two and a half times their current, so the
* load gates slew in a few hundred ns. The copies are switched at their gates, where no
* current flows, and drive_p and drive_n keep their voltage. Boost ends about 1.4 us
* before FS falls, so the held values never depend on the mismatch of the copies.
xboostsourcen drive_n boost_gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=24 ad=6.96 as=6.96 pd=61.92 ps=61.92 $ three copies of one sourcen
xboostdioden drive_n boost_drive_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48 $ three copies of one dioden
xboostsinkp drive_p boost_gate_n vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=24 ad=6.96 as=6.96 pd=61.92 ps=61.92 $ three copies of one sinkp
xboostdiodep drive_p boost_drive_p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=24 ad=6.96 as=6.96 pd=61.92 ps=61.92 $ three copies of one diodep
xlinkgatepn gate_p boost boost_gate_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xlinkgatepp gate_p boostb boost_gate_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xparkgatep boost_gate_p boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, the links open first
xlinkdrivepn drive_p boost boost_drive_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xlinkdrivepp drive_p boostb boost_drive_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xparkdrivep boost_drive_p boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, the links open first
xlinkgaten gate_n boost boost_gate_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xparkgaten boost_gate_n boostb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, the links open first
xlinkdriven drive_n boost boost_drive_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xparkdriven boost_drive_n boostb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, the links open first

* PBIAS FILTER
* About 10 MOhm against the load gates gives 3 kHz. That is 31000 squares of
* res_high_po, so the resistor is a chain of NMOS in triode with their gates at vdd.
* Each device sits in an isolated p-well (deep n-well) tied to drive_p. Its junctions
* then carry no bias, and their leakage cannot shift pbias. Every fourth node is driven
* while FS is high, because the gate capacitance of the chain would otherwise settle
* too slowly.
xpfilter1 drive_p vdd pfilter1 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter2 pfilter1 vdd pfilter2 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter3 pfilter2 vdd pfilter3 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter4 pfilter3 vdd pfilter4 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter5 pfilter4 vdd pfilter5 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter6 pfilter5 vdd pfilter6 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter7 pfilter6 vdd pfilter7 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter8 pfilter7 vdd pfilter8 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter9 pfilter8 vdd pfilter9 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter10 pfilter9 vdd pfilter10 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter11 pfilter10 vdd pfilter11 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter12 pfilter11 vdd pfilter12 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter13 pfilter12 vdd pfilter13 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter14 pfilter13 vdd pfilter14 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter15 pfilter14 vdd pfilter15 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter16 pfilter15 vdd pfilter16 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter17 pfilter16 vdd pfilter17 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter18 pfilter17 vdd pfilter18 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter19 pfilter18 vdd pfilter19 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter20 pfilter19 vdd pfilter20 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter21 pfilter20 vdd pfilter21 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter22 pfilter21 vdd pfilter22 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter23 pfilter22 vdd pfilter23 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter24 pfilter23 vdd pfilter24 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter25 pfilter24 vdd pfilter25 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter26 pfilter25 vdd pfilter26 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter27 pfilter26 vdd pfilter27 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter28 pfilter27 vdd pfilter28 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter29 pfilter28 vdd pfilter29 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter30 pfilter29 vdd pfilter30 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter31 pfilter30 vdd pfilter31 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter32 pfilter31 vdd pfilter32 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter33 pfilter32 vdd pfilter33 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xpfilter34 pfilter33 vdd pbias drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 MOhm at 0.66 V
xcombp4 drive_p fs pfilter4 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xcombp8 drive_p fs pfilter8 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xcombp12 drive_p fs pfilter12 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xcombp16 drive_p fs pfilter16 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xcombp20 drive_p fs pfilter20 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xcombp24 drive_p fs pfilter24 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xcombp28 drive_p fs pfilter28 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xcombp32 drive_p fs pfilter32 drive_p sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xbypassp drive_p fs pbias drive_p sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1 kOhm against 10 kOhm of the diodep pair
* pbias has no pull-up of its own, because the off current of a short PMOS (0.7 nA at
* ff_hot) moved it by 7 mV through the filter. bypasspp ties it to drive_p while PE is
* low.
xbypasspp drive_p fsb pbias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xdummyp pbias fsb pbias drive_p sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ cancels bypassp and the combs, sized in simulation

* NBIAS FILTER
* Built as the pbias filter, with the wells tied to drive_n.
xnfilter1 drive_n vdd nfilter1 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter2 nfilter1 vdd nfilter2 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter3 nfilter2 vdd nfilter3 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter4 nfilter3 vdd nfilter4 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter5 nfilter4 vdd nfilter5 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter6 nfilter5 vdd nfilter6 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter7 nfilter6 vdd nfilter7 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter8 nfilter7 vdd nfilter8 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter9 nfilter8 vdd nfilter9 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter10 nfilter9 vdd nfilter10 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter11 nfilter10 vdd nfilter11 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter12 nfilter11 vdd nfilter12 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter13 nfilter12 vdd nfilter13 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter14 nfilter13 vdd nfilter14 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter15 nfilter14 vdd nfilter15 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter16 nfilter15 vdd nfilter16 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter17 nfilter16 vdd nfilter17 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter18 nfilter17 vdd nfilter18 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter19 nfilter18 vdd nfilter19 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter20 nfilter19 vdd nfilter20 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter21 nfilter20 vdd nfilter21 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter22 nfilter21 vdd nfilter22 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter23 nfilter22 vdd nfilter23 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter24 nfilter23 vdd nfilter24 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter25 nfilter24 vdd nfilter25 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter26 nfilter25 vdd nfilter26 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter27 nfilter26 vdd nfilter27 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter28 nfilter27 vdd nfilter28 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter29 nfilter28 vdd nfilter29 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xnfilter30 nfilter29 vdd nbias drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 MOhm at 0.77 V
xcombn4 drive_n fs nfilter4 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xcombn8 drive_n fs nfilter8 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xcombn12 drive_n fs nfilter12 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xcombn16 drive_n fs nfilter16 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xcombn20 drive_n fs nfilter20 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xcombn24 drive_n fs nfilter24 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xcombn28 drive_n fs nfilter28 drive_n sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xbypassn drive_n fs nbias drive_n sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a few kOhm against 10 kOhm of the dioden pair
xdummyn nbias fsb nbias drive_n sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ cancels bypassn and the combs, sized in simulation
xcapn vss nbias vss vss sky130_fd_pr__nfet_01v8 w=36 l=12 nf=18 ad=10.44 as=10.44 pd=82.44 ps=82.44 $ MOS capacitor, 3.1 pF, 2.9 kHz with the chain

* REFERENCE DIVIDER
* The branch into diodesh lowers the supply sensitivity of both taps, because the
* diode voltage is highest at the slow corners, where the supply is lowest. The string
* current is set by the time constant of vref_csa while FS is high.
xtopswitch string_top peb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ 2.5 kOhm, included in the ratio
xrstringa string_top tap_sh vss sky130_fd_pr__res_high_po w=1.41 l=300 $ 69 kOhm, wide for matching
xrstringb tap_sh tap_csa vss sky130_fd_pr__res_high_po w=1.41 l=304 $ 70 kOhm
xrstringc tap_csa vss vss sky130_fd_pr__res_high_po w=1.41 l=158 $ 37 kOhm
xrstringbeta tap_sh diode_sh vss sky130_fd_pr__res_high_po w=1.41 l=449 $ 104 kOhm, 1.8 uA into diodesh
xdiodesh diode_sh diode_sh vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 3.6 uA/um, near the nbias unit density

* FAST DIVIDER
* While FS is high the shaper holds its summing node on vref_sh and charges 30 to
* 40 pF from it. A copy of the divider at 32 times the current carries that charge, so
* tap_sh and tap_csa are left undisturbed. It runs only while PE and FS are both high.
xfastswitch1 fast_mid peb vdd vdd sky130_fd_pr__pfet_01v8 w=256 l=0.5 nf=256 ad=74.24 as=74.24 pd=660.48 ps=660.48 $ 32 times topswitch, half the drop
xfastswitch2 fast_top fsb fast_mid vdd sky130_fd_pr__pfet_01v8 w=256 l=0.5 nf=256 ad=74.24 as=74.24 pd=660.48 ps=660.48 $ 32 times topswitch, half the drop
xrfasta1 fast_top fast_sh vss sky130_fd_pr__res_high_po w=5.64 l=300 $ four times rstringa wide, eight in parallel
xrfasta2 fast_top fast_sh vss sky130_fd_pr__res_high_po w=5.64 l=300 $ four times rstringa wide, eight in parallel
xrfasta3 fast_top fast_sh vss sky130_fd_pr__res_high_po w=5.64 l=300 $ four times rstringa wide, eight in parallel
xrfasta4 fast_top fast_sh vss sky130_fd_pr__res_high_po w=5.64 l=300 $ four times rstringa wide, eight in parallel
xrfasta5 fast_top fast_sh vss sky130_fd_pr__res_high_po w=5.64 l=300 $ four times rstringa wide, eight in parallel
xrfasta6 fast_top fast_sh vss sky130_fd_pr__res_high_po w=5.64 l=300 $ four times rstringa wide, eight in parallel
xrfasta7 fast_top fast_sh vss sky130_fd_pr__res_high_po w=5.64 l=300 $ four times rstringa wide, eight in parallel
xrfasta8 fast_top fast_sh vss sky130_fd_pr__res_high_po w=5.64 l=300 $ four times rstringa wide, eight in parallel
xrfastb1 fast_sh fast_csa vss sky130_fd_pr__res_high_po w=5.64 l=304 $ as rstringb
xrfastb2 fast_sh fast_csa vss sky130_fd_pr__res_high_po w=5.64 l=304 $ as rstringb
xrfastb3 fast_sh fast_csa vss sky130_fd_pr__res_high_po w=5.64 l=304 $ as rstringb
xrfastb4 fast_sh fast_csa vss sky130_fd_pr__res_high_po w=5.64 l=304 $ as rstringb
xrfastb5 fast_sh fast_csa vss sky130_fd_pr__res_high_po w=5.64 l=304 $ as rstringb
xrfastb6 fast_sh fast_csa vss sky130_fd_pr__res_high_po w=5.64 l=304 $ as rstringb
xrfastb7 fast_sh fast_csa vss sky130_fd_pr__res_high_po w=5.64 l=304 $ as rstringb
xrfastb8 fast_sh fast_csa vss sky130_fd_pr__res_high_po w=5.64 l=304 $ as rstringb
xrfastc1 fast_csa vss vss sky130_fd_pr__res_high_po w=5.64 l=158 $ as rstringc
xrfastc2 fast_csa vss vss sky130_fd_pr__res_high_po w=5.64 l=158 $ as rstringc
xrfastc3 fast_csa vss vss sky130_fd_pr__res_high_po w=5.64 l=158 $ as rstringc
xrfastc4 fast_csa vss vss sky130_fd_pr__res_high_po w=5.64 l=158 $ as rstringc
xrfastc5 fast_csa vss vss sky130_fd_pr__res_high_po w=5.64 l=158 $ as rstringc
xrfastc6 fast_csa vss vss sky130_fd_pr__res_high_po w=5.64 l=158 $ as rstringc
xrfastc7 fast_csa vss vss sky130_fd_pr__res_high_po w=5.64 l=158 $ as rstringc
xrfastc8 fast_csa vss vss sky130_fd_pr__res_high_po w=5.64 l=158 $ as rstringc
xrfastbeta1 fast_sh fast_diode vss sky130_fd_pr__res_high_po w=5.64 l=449 $ as rstringbeta
xrfastbeta2 fast_sh fast_diode vss sky130_fd_pr__res_high_po w=5.64 l=449 $ as rstringbeta
xrfastbeta3 fast_sh fast_diode vss sky130_fd_pr__res_high_po w=5.64 l=449 $ as rstringbeta
xrfastbeta4 fast_sh fast_diode vss sky130_fd_pr__res_high_po w=5.64 l=449 $ as rstringbeta
xrfastbeta5 fast_sh fast_diode vss sky130_fd_pr__res_high_po w=5.64 l=449 $ as rstringbeta
xrfastbeta6 fast_sh fast_diode vss sky130_fd_pr__res_high_po w=5.64 l=449 $ as rstringbeta
xrfastbeta7 fast_sh fast_diode vss sky130_fd_pr__res_high_po w=5.64 l=449 $ as rstringbeta
xrfastbeta8 fast_sh fast_diode vss sky130_fd_pr__res_high_po w=5.64 l=449 $ as rstringbeta
xfastdiode fast_diode fast_diode vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=32 ad=4.64 as=4.64 pd=50.56 ps=50.56 $ 32 fingers of diodesh
xfastoff fast_sh peb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ defines the copy while PE is low

* VREF_CSA FILTER
* vref_csa feeds the Rf replica, whose 0.5 nA would drop millivolts across a large
* filter resistor and drift after FS. The CSA filters the pair gate on its own, so one
* section of poly is enough here.
xrfcsa1 tap_csa vref_csa vss sky130_fd_pr__res_high_po w=0.35 l=900 $ 0.83 MOhm, 42 kHz: the CSA filters its pair gate itself
xccsa vref_csa vss sky130_fd_pr__cap_mim_m3_1 w=48 l=48 $ 4.6 pF
xbypasscsa fast_csa fs vref_csa vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.4872 as=0.4872 pd=4.52 ps=4.52 $ 0.6 kOhm against 1.8 kOhm of the fast divider, which charges the CSA reference filter
xdummycsa vref_csa fsb vref_csa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ cancels bypasscsa

* VREF_SH FILTER
* PMOS in triode with their gates at vss and wells at tap_sh, 36 MOhm in all. Both
* halves of a switch are weak near 1 V at ss_cold, so the bypass is a wide transmission
* gate.
xshfilter1 tap_sh vss shfilter1 tap_sh sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4.5 MOhm at 1.0 V
xshfilter2 shfilter1 vss shfilter2 tap_sh sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4.5 MOhm at 1.0 V
xshfilter3 shfilter2 vss shfilter3 tap_sh sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4.5 MOhm at 1.0 V
xshfilter4 shfilter3 vss shfilter4 tap_sh sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4.5 MOhm at 1.0 V
xshfilter5 shfilter4 vss shfilter5 tap_sh sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4.5 MOhm at 1.0 V
xshfilter6 shfilter5 vss shfilter6 tap_sh sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4.5 MOhm at 1.0 V
xshfilter7 shfilter6 vss shfilter7 tap_sh sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4.5 MOhm at 1.0 V
xshfilter8 shfilter7 vss vref_sh tap_sh sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4.5 MOhm at 1.0 V
xcombsh2n tap_sh fs shfilter2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xcombsh2p tap_sh fsb shfilter2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xcombsh4n tap_sh fs shfilter4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xcombsh4p tap_sh fsb shfilter4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xcombsh6n tap_sh fs shfilter6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xcombsh6p tap_sh fsb shfilter6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xbypassshn fast_sh fs vref_sh vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=32 ad=18.56 as=18.56 pd=146.56 ps=146.56 $ with bypassshp about 1 kOhm at ss_cold, where the shaper draws microamps through it
xbypassshp fast_sh fsb vref_sh vdd sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=128 ad=37.12 as=37.12 pd=332.8 ps=332.8 $ twice bypassshn, one 1 um finger each
xdummyshn vref_sh fsb vref_sh vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=32 ad=9.28 as=9.28 pd=82.56 ps=82.56 $ half bypassshn
xdummyshp vref_sh fs vref_sh vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=64 ad=18.56 as=18.56 pd=166.4 ps=166.4 $ half of bypassshp
xcapsh vss vref_sh vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8 $ MOS capacitor, 1.8 pF, 2 kHz with the chain
* The shaper's hold switch on its summing node opens onto vref_sh when FS falls, so
* vref_sh carries 20 pF more to keep that charge below 0.2 mV.
xcapshmim vref_sh vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF

* POWER-DOWN
xoffgatep gate_p pe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xoffgaten gate_n peb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xoffdrivep drive_p pe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xoffdriven drive_n peb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch

* WIRE LOADS
cw_peb peb vss 10f
cw_fsb fsb vss 12f
cw_boost boost vss 6f
cw_boostb boostb vss 6f
cw_pe_delayed pe_delayed vss 2f
cw_gate_p gate_p vss 8f
cw_gate_n gate_n vss 8f
cw_degeneration degeneration vss 2f
cw_start start vss 2f
cw_drive_p drive_p vss 10f
cw_drive_n drive_n vss 8f
cw_tap_csa tap_csa vss 4f
cw_tap_sh tap_sh vss 6f
cw_fast_sh fast_sh vss 10f
cw_fast_csa fast_csa vss 8f
cw_diode_sh diode_sh vss 2f
.ends bs_bias
