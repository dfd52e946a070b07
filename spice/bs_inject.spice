.subckt bs_inject in ical te fs vref_csa pbias nbias pe vdd vss

* CONTROL INVERTERS
xteinv teb te vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xteinvp teb te vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up, fingers kept at 1 um
xpeinv peb pe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xpeinvp peb pe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up

* CALIBRATION MIRROR 1/100
* The diode is built from units identical to the sink: the kit's corner models shift a
* single instance of nf=100 differently from one of nf=1, by -6% at ss and +5% at ff.
* Each line of m=10 shares one mismatch draw; ten lines give ten draws.
xdiode0 ical ical vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10  $ ten units of w=1 l=8, 0.19 uA/um at ICAL 19.2 uA, nfet tt L 8 near gm/ID 14
xdiode1 ical ical vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10  $ ten units
xdiode2 ical ical vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10  $ ten units
xdiode3 ical ical vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10  $ ten units
xdiode4 ical ical vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10  $ ten units
xdiode5 ical ical vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10  $ ten units
xdiode6 ical ical vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10  $ ten units
xdiode7 ical ical vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10  $ ten units
xdiode8 ical ical vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10  $ ten units
xdiode9 ical ical vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10  $ ten units
xsink drain ical vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit of the diode, ratio 1/100

* STEERING
* The dump node sits at the reset level of n, so the sink's drain barely moves when TE
* switches and its capacitance takes no charge from n.
xton drain te n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch, least charge
xtoff drain teb dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xton
xdummy n teb n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cancels the channel charge of xton at n

* INJECTION CAPACITOR
* Bottom plate (second terminal) on IN, where its parasitic adds to the detector.
xcinj n in sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF, about 100 times the parasitic of n

* RESET LEVEL
xdumpsrc dump pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ quarter of the pbias unit, 1.25 uA
xdumpdiode dump dump vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ gm/ID 14 at L 2, nfet tt: 0.68 V
xdumpoff dump peb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ defines dump while PE is low
xreset n fs dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ resets n under FS; 0.5 pF settles in tens of ns

* WIRE LOADS
cw_n n vss 4f
cw_drain drain vss 2f
cw_dump dump vss 6f
cw_ical ical vss 20f
cw_teb teb vss 3f
.ends bs_inject
