bugle-strip shaper alone: loop phase margin, driven from an ideal source at the CSA's output level
.include spice/bs_bias.spice
.include spice/bs_shaper.spice
.include spice/bs_buffer.spice

.param csa_level=0.67

* SUPPLY AND PINS
vdd vdd 0 {vdd}
vpe pe 0 {vdd}
vfs fs 0 0
vts ts 0 0

* BIAS, DRIVE AND LOAD
xbias pe fs pbias nbias vref_csa vref_sh vdd 0 bs_bias
vdrive csa_out 0 dc {csa_level} ac 1
xbuffer shout buf nbias pe vdd 0 bs_buffer
cbuf buf 0 20p

xshaper csa_out shout vref_sh pbias nbias pe fs ts vdd 0 bs_shaper

.control
set num_threads=1
save v(shout) v(csa_out)
op
ac dec 20 100 1g
wrdata shaper_alone.dat v(shout) v(csa_out)
.endc
.end
