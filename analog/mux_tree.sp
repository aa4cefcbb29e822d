.subckt mux_tree i0p i0n i1p i1n i2p i2n i3p i3n s0 s0b s1 s1b pol polb outp outn vdd vss

* 4:1 on s1 s0
xlow i1p i1n i0p i0n s0 s0b lowp lown vdd vss mux2
xhigh i3p i3n i2p i2n s0 s0b highp highn vdd vss mux2
xpair highp highn lowp lown s1 s1b pairp pairn vdd vss mux2

* polarity, pol high inverts
xpolarity pairn pairp pairp pairn pol polb outp outn vdd vss mux2

* bus wire
cw_lowp lowp vss {1f*wire_scale*cap_scale}
cw_lown lown vss {1f*wire_scale*cap_scale}
cw_highp highp vss {1f*wire_scale*cap_scale}
cw_highn highn vss {1f*wire_scale*cap_scale}
cw_pairp pairp vss {1f*wire_scale*cap_scale}
cw_pairn pairn vss {1f*wire_scale*cap_scale}

* the interpolator is linear only for input edges of 3 to 4.5 phase steps, so the last two nodes are
* slowed into a two-pole edge
xshape_pair pairp pairn vdd vss edge_shaper fins=18 $ about 3.5 ff, one of two equal poles
xshape_out outp outn vdd vss edge_shaper fins=22 $ about 4.3 ff, the second pole with the interpolator input
.ends mux_tree
