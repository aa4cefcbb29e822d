.subckt phase_window ref refb end early late vdd vss

* ref is loaded by the divider at the top level and has no load here
* both flops sample a rising data edge, so their own sampling delay narrows the two edges alike and the window stays centred

* early: end delayed by w, sampled on refb
xend_delay end end_delayed vdd vss window_delay
xearly end_delayed refb early vdd vss retime_flop

* late: refb delayed by w, sampled on end
xrefb_delay refb refb_delayed vdd vss window_delay
xlate refb_delayed end late vdd vss retime_flop

cw_end_delayed end_delayed vss {0.15f*wire_scale*cap_scale}
cw_refb_delayed refb_delayed vss {0.15f*wire_scale*cap_scale}
.ends
