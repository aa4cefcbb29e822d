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
* slowed into a two-pole edge, which is symmetric enough to interpolate, by gate capacitance whose
* corner spread partly cancels that of the load resistors
Nshapepairp vss pairp base vss nmos_slvt nfin=18 l=84n $ about 3.5 fF, one of two equal poles
Nshapepairn vss pairn base vss nmos_slvt nfin=18 l=84n $ matches Nshapepairp
Nshapep vss outp base vss nmos_slvt nfin=22 l=84n $ about 4.3 fF, the second pole with the interpolator input
Nshapen vss outn base vss nmos_slvt nfin=22 l=84n $ matches Nshapep

* with source and drain both on vss the capacitors' internal nodes leave the operating point singular,
* so a trickle of about 0.6 ua is passed through their channels
rbase vdd base {1meg*res_scale} $ trickle only, base stays within a few mv of vss
cw_base base vss {0.15f*wire_scale*cap_scale}
.ends mux_tree
