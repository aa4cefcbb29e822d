.subckt strobe clk_p clk_n strobe_p strobe_n clk_div early late rc_done bt1 bt2 bt3 bt4 bt5 trim0 trim1 trim2 trim3 trim4 force_slow force_fast rc_start osel0 osel1 osel2 esel0 esel1 esel2 w0 w1 w2 w3 w4 w5 w6 w7 vcp vcn vdd vss

* line and bias
xline clk_p clk_n tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n vbn vbp bt1 bt2 bt3 bt4 bt5 vdd vss delay_line
xbias vcp vcn vbn vbp ibias vdd vss bias_vi

* detectors and pump: detector b sees tap8 inverted with its outputs swapped, so the two pulse in
* opposite halves of the cycle, which cancels the ripple and the offset of each detector
xxora tap0p tap0n tap4p tap4n xap xan vdd vss xor_detector
xxorb tap4p tap4n tap8n tap8p xbn xbp vdd vss xor_detector
xpump xap xan xbp xbn force_slow force_fast bt1 bt2 bt3 bt4 bt5 trim0 trim1 trim2 trim3 trim4 ibias vcp vcn vdd vss charge_pump

* pump trim calibration
xrc rc_start rc_done vdd vss rc_timer

* detector dummies: every tap drives one a and one b input, each against a tap 90 degrees away, as the
* real detectors do, so the dummies switch like them
xdxor0 tap8p tap8n tap0p tap0n dxor0p dxor0n vdd vss xor_detector
xdxor1 tap1p tap1n tap5p tap5n dxor1p dxor1n vdd vss xor_detector
xdxor2 tap2p tap2n tap6p tap6n dxor2p dxor2n vdd vss xor_detector
xdxor3 tap3p tap3n tap7p tap7n dxor3p dxor3n vdd vss xor_detector
xdxor5 tap5p tap5n tap1n tap1p dxor5p dxor5n vdd vss xor_detector
xdxor6 tap6p tap6n tap2n tap2p dxor6p dxor6n vdd vss xor_detector
xdxor7 tap7p tap7n tap3n tap3p dxor7p dxor7n vdd vss xor_detector

* tap converters, dummies on taps 1 to 7
xcref tap0p tap0n ref_cmos ref_cmos_b vdd vss cml_to_cmos
xcend tap8p tap8n end_cmos end_cmos_b vdd vss cml_to_cmos
xcdum1 tap1p tap1n dconv1 dconv1b vdd vss cml_to_cmos
xcdum2 tap2p tap2n dconv2 dconv2b vdd vss cml_to_cmos
xcdum3 tap3p tap3n dconv3 dconv3b vdd vss cml_to_cmos
xcdum4 tap4p tap4n dconv4 dconv4b vdd vss cml_to_cmos
xcdum5 tap5p tap5n dconv5 dconv5b vdd vss cml_to_cmos
xcdum6 tap6p tap6n dconv6 dconv6b vdd vss cml_to_cmos
xcdum7 tap7p tap7n dconv7 dconv7b vdd vss cml_to_cmos

* logic clock and phase window, with a dummy divider so the end converter is loaded like the reference one
xdiv ref_cmos clk_div vdd vss tspc_div4
xwin ref_cmos ref_cmos_b end_cmos early late vdd vss phase_window
xdivdum end_cmos_b divdum vdd vss tspc_div4

* select retiming on the falling edge of clk_div
xclock_driver clk_div clk_div_b vdd vss clock_driver
xrt_osel0 osel0 clk_div_b osel0_q vdd vss retime_flop
xrt_osel1 osel1 clk_div_b osel1_q vdd vss retime_flop
xrt_osel2 osel2 clk_div_b osel2_q vdd vss retime_flop
xrt_esel0 esel0 clk_div_b esel0_q vdd vss retime_flop
xrt_esel1 esel1 clk_div_b esel1_q vdd vss retime_flop
xrt_esel2 esel2 clk_div_b esel2_q vdd vss retime_flop
xrt_w0 w0 clk_div_b w0_q vdd vss retime_flop
xrt_w1 w1 clk_div_b w1_q vdd vss retime_flop
xrt_w2 w2 clk_div_b w2_q vdd vss retime_flop
xrt_w3 w3 clk_div_b w3_q vdd vss retime_flop
xrt_w4 w4 clk_div_b w4_q vdd vss retime_flop
xrt_w5 w5 clk_div_b w5_q vdd vss retime_flop
xrt_w6 w6 clk_div_b w6_q vdd vss retime_flop
xrt_w7 w7 clk_div_b w7_q vdd vss retime_flop

* select complements for the trees
xinv_osel0 osel0_q osel0_qb vdd vss select_inverter
xinv_osel1 osel1_q osel1_qb vdd vss select_inverter
xinv_osel2 osel2_q osel2_qb vdd vss select_inverter
xinv_esel0 esel0_q esel0_qb vdd vss select_inverter
xinv_esel1 esel1_q esel1_qb vdd vss select_inverter
xinv_esel2 esel2_q esel2_qb vdd vss select_inverter

* odd and even trees, dummy mux input on tap8
xodd tap1p tap1n tap3p tap3n tap5p tap5n tap7p tap7n osel0_q osel0_qb osel1_q osel1_qb osel2_q osel2_qb oddp oddn vdd vss mux_tree
xeven tap0p tap0n tap2p tap2n tap4p tap4n tap6p tap6n esel0_q esel0_qb esel1_q esel1_qb esel2_q esel2_qb evenp evenn vdd vss mux_tree
xdmux tap8p tap8n vdd vdd vdd vss dmuxp dmuxn vdd vss mux2

* interpolator and output buffer
xinterp oddp oddn evenp evenn w0_q w1_q w2_q w3_q w4_q w5_q w6_q w7_q intp intn vdd vss interpolator
xcout intp intn strobe_p strobe_n vdd vss cml_to_cmos

* clock input and phase bus wire loads
cw_clk_p clk_p vss {1f*wire_scale*cap_scale}
cw_clk_n clk_n vss {1f*wire_scale*cap_scale}
cw_oddp oddp vss {1f*wire_scale*cap_scale}
cw_oddn oddn vss {1f*wire_scale*cap_scale}
cw_evenp evenp vss {1f*wire_scale*cap_scale}
cw_evenn evenn vss {1f*wire_scale*cap_scale}
cw_intp intp vss {1f*wire_scale*cap_scale}
cw_intn intn vss {1f*wire_scale*cap_scale}

* local wire loads
cw_vbn vbn vss {0.15f*wire_scale*cap_scale}
cw_vbp vbp vss {0.15f*wire_scale*cap_scale}
cw_ibias ibias vss {0.15f*wire_scale*cap_scale}
cw_xap xap vss {0.15f*wire_scale*cap_scale}
cw_xan xan vss {0.15f*wire_scale*cap_scale}
cw_xbp xbp vss {0.15f*wire_scale*cap_scale}
cw_xbn xbn vss {0.15f*wire_scale*cap_scale}
cw_ref_cmos ref_cmos vss {0.15f*wire_scale*cap_scale}
cw_ref_cmos_b ref_cmos_b vss {0.15f*wire_scale*cap_scale}
cw_end_cmos end_cmos vss {0.15f*wire_scale*cap_scale}
cw_end_cmos_b end_cmos_b vss {0.15f*wire_scale*cap_scale}
cw_clk_div_b clk_div_b vss {0.15f*wire_scale*cap_scale}
cw_divdum divdum vss {0.15f*wire_scale*cap_scale}
cw_dxor0p dxor0p vss {0.15f*wire_scale*cap_scale}
cw_dxor0n dxor0n vss {0.15f*wire_scale*cap_scale}
cw_dxor1p dxor1p vss {0.15f*wire_scale*cap_scale}
cw_dxor1n dxor1n vss {0.15f*wire_scale*cap_scale}
cw_dxor2p dxor2p vss {0.15f*wire_scale*cap_scale}
cw_dxor2n dxor2n vss {0.15f*wire_scale*cap_scale}
cw_dxor3p dxor3p vss {0.15f*wire_scale*cap_scale}
cw_dxor3n dxor3n vss {0.15f*wire_scale*cap_scale}
cw_dxor5p dxor5p vss {0.15f*wire_scale*cap_scale}
cw_dxor5n dxor5n vss {0.15f*wire_scale*cap_scale}
cw_dxor6p dxor6p vss {0.15f*wire_scale*cap_scale}
cw_dxor6n dxor6n vss {0.15f*wire_scale*cap_scale}
cw_dxor7p dxor7p vss {0.15f*wire_scale*cap_scale}
cw_dxor7n dxor7n vss {0.15f*wire_scale*cap_scale}
cw_dconv1 dconv1 vss {0.15f*wire_scale*cap_scale}
cw_dconv1b dconv1b vss {0.15f*wire_scale*cap_scale}
cw_dconv2 dconv2 vss {0.15f*wire_scale*cap_scale}
cw_dconv2b dconv2b vss {0.15f*wire_scale*cap_scale}
cw_dconv3 dconv3 vss {0.15f*wire_scale*cap_scale}
cw_dconv3b dconv3b vss {0.15f*wire_scale*cap_scale}
cw_dconv4 dconv4 vss {0.15f*wire_scale*cap_scale}
cw_dconv4b dconv4b vss {0.15f*wire_scale*cap_scale}
cw_dconv5 dconv5 vss {0.15f*wire_scale*cap_scale}
cw_dconv5b dconv5b vss {0.15f*wire_scale*cap_scale}
cw_dconv6 dconv6 vss {0.15f*wire_scale*cap_scale}
cw_dconv6b dconv6b vss {0.15f*wire_scale*cap_scale}
cw_dconv7 dconv7 vss {0.15f*wire_scale*cap_scale}
cw_dconv7b dconv7b vss {0.15f*wire_scale*cap_scale}
cw_osel0_q osel0_q vss {0.15f*wire_scale*cap_scale}
cw_osel1_q osel1_q vss {0.15f*wire_scale*cap_scale}
cw_osel2_q osel2_q vss {0.15f*wire_scale*cap_scale}
cw_esel0_q esel0_q vss {0.15f*wire_scale*cap_scale}
cw_esel1_q esel1_q vss {0.15f*wire_scale*cap_scale}
cw_esel2_q esel2_q vss {0.15f*wire_scale*cap_scale}
cw_w0_q w0_q vss {0.15f*wire_scale*cap_scale}
cw_w1_q w1_q vss {0.15f*wire_scale*cap_scale}
cw_w2_q w2_q vss {0.15f*wire_scale*cap_scale}
cw_w3_q w3_q vss {0.15f*wire_scale*cap_scale}
cw_w4_q w4_q vss {0.15f*wire_scale*cap_scale}
cw_w5_q w5_q vss {0.15f*wire_scale*cap_scale}
cw_w6_q w6_q vss {0.15f*wire_scale*cap_scale}
cw_w7_q w7_q vss {0.15f*wire_scale*cap_scale}
cw_osel0_qb osel0_qb vss {0.15f*wire_scale*cap_scale}
cw_osel1_qb osel1_qb vss {0.15f*wire_scale*cap_scale}
cw_osel2_qb osel2_qb vss {0.15f*wire_scale*cap_scale}
cw_esel0_qb esel0_qb vss {0.15f*wire_scale*cap_scale}
cw_esel1_qb esel1_qb vss {0.15f*wire_scale*cap_scale}
cw_esel2_qb esel2_qb vss {0.15f*wire_scale*cap_scale}
cw_dmuxp dmuxp vss {0.15f*wire_scale*cap_scale}
cw_dmuxn dmuxn vss {0.15f*wire_scale*cap_scale}
.ends
