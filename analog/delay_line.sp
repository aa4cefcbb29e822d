.subckt delay_line clk_p clk_n tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n vbn vbp bt1 bt2 bt3 bt4 bt5 vdd vss

* band switches, buffered for the ten cells' gates
xbb1 bt1 bb1 vdd vss band_buffer
xbb2 bt2 bb2 vdd vss band_buffer
xbb3 bt3 bb3 vdd vss band_buffer
xbb4 bt4 bb4 vdd vss band_buffer
xbb5 bt5 bb5 vdd vss band_buffer

* receiver
xrx clk_p clk_n tap0p tap0n vbn vbp bb1 bb2 bb3 bb4 bb5 vdd vss delay_cell

* stages
xs1 tap0p tap0n tap1p tap1n vbn vbp bb1 bb2 bb3 bb4 bb5 vdd vss delay_cell
xs2 tap1p tap1n tap2p tap2n vbn vbp bb1 bb2 bb3 bb4 bb5 vdd vss delay_cell
xs3 tap2p tap2n tap3p tap3n vbn vbp bb1 bb2 bb3 bb4 bb5 vdd vss delay_cell
xs4 tap3p tap3n tap4p tap4n vbn vbp bb1 bb2 bb3 bb4 bb5 vdd vss delay_cell
xs5 tap4p tap4n tap5p tap5n vbn vbp bb1 bb2 bb3 bb4 bb5 vdd vss delay_cell
xs6 tap5p tap5n tap6p tap6n vbn vbp bb1 bb2 bb3 bb4 bb5 vdd vss delay_cell
xs7 tap6p tap6n tap7p tap7n vbn vbp bb1 bb2 bb3 bb4 bb5 vdd vss delay_cell
xs8 tap7p tap7n tap8p tap8n vbn vbp bb1 bb2 bb3 bb4 bb5 vdd vss delay_cell

* tap8 load
xdummy tap8p tap8n dummyp dummyn vbn vbp bb1 bb2 bb3 bb4 bb5 vdd vss delay_cell
cdummyp dummyp vss {1f*wire_scale*cap_scale}
cdummyn dummyn vss {1f*wire_scale*cap_scale}

* band bus wire
cw_bb1 bb1 vss {1f*wire_scale*cap_scale}
cw_bb2 bb2 vss {1f*wire_scale*cap_scale}
cw_bb3 bb3 vss {1f*wire_scale*cap_scale}
cw_bb4 bb4 vss {1f*wire_scale*cap_scale}
cw_bb5 bb5 vss {1f*wire_scale*cap_scale}

* phase bus wire
cw_tap0p tap0p vss {1f*wire_scale*cap_scale}
cw_tap0n tap0n vss {1f*wire_scale*cap_scale}
cw_tap1p tap1p vss {1f*wire_scale*cap_scale}
cw_tap1n tap1n vss {1f*wire_scale*cap_scale}
cw_tap2p tap2p vss {1f*wire_scale*cap_scale}
cw_tap2n tap2n vss {1f*wire_scale*cap_scale}
cw_tap3p tap3p vss {1f*wire_scale*cap_scale}
cw_tap3n tap3n vss {1f*wire_scale*cap_scale}
cw_tap4p tap4p vss {1f*wire_scale*cap_scale}
cw_tap4n tap4n vss {1f*wire_scale*cap_scale}
cw_tap5p tap5p vss {1f*wire_scale*cap_scale}
cw_tap5n tap5n vss {1f*wire_scale*cap_scale}
cw_tap6p tap6p vss {1f*wire_scale*cap_scale}
cw_tap6n tap6n vss {1f*wire_scale*cap_scale}
cw_tap7p tap7p vss {1f*wire_scale*cap_scale}
cw_tap7n tap7n vss {1f*wire_scale*cap_scale}
cw_tap8p tap8p vss {1f*wire_scale*cap_scale}
cw_tap8n tap8n vss {1f*wire_scale*cap_scale}

.ends delay_line
