.subckt bs_buffer shout buf nbias pe vdd vss

xpeinv peb pe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xpeinvp peb pe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up

* FOLLOWER
xfollow vdd shout buf vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8 $ 1.5 uA/um, nfet tt L 0.5 near gm/ID 18, keeps VGS low
xsink buf nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=12 ad=3.48 as=3.48 pd=30.96 ps=30.96 $ six nbias units, 30 uA
xoff buf peb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ ties BUF low while PE is low

* WIRE LOADS
cw_buf buf vss 30f
cw_peb peb vss 3f
.ends bs_buffer
