.subckt edge_shaper p n vdd vss fins=18

* gate capacitance slows a tree node into one pole of the two-pole edge that the interpolator needs, and its
* corner spread partly cancels that of the load resistors; the instance sets the fins for its node
Nshapep vss p base vss nmos_slvt nfin={fins} l=84n $ about 0.19 ff a fin, long for area capacitance
Nshapen vss n base vss nmos_slvt nfin={fins} l=84n $ matches Nshapep

* with source and drain both on vss the channel nodes leave the operating point singular, so a trickle of
* about 0.7 ua is passed through them
rbase vdd base {1meg*res_scale} $ trickle only, base stays within a few mv of vss
cw_base base vss {0.15f*wire_scale*cap_scale}
.ends edge_shaper
