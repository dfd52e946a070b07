.subckt bugle_strip in shout buf ical pe fs te ts vdd vss

xbias pe fs pbias nbias vref_csa vref_sh vdd vss bs_bias
xcsa in csa_out vref_csa pbias nbias pe fs vdd vss bs_csa
xshaper csa_out shout vref_sh pbias nbias pe fs ts vdd vss bs_shaper
xinject in ical te fs vref_csa pbias nbias pe vdd vss bs_inject
xbuffer shout buf nbias pe vdd vss bs_buffer

* WIRE LOADS
* Routes between blocks, about 100 to 300 um each.
cw_pbias pbias vss 40f
cw_nbias nbias vss 40f
cw_vref_csa vref_csa vss 25f
cw_vref_sh vref_sh vss 20f
cw_csa_out csa_out vss 25f
cw_in in vss 30f
cw_shout shout vss 30f
.ends bugle_strip
