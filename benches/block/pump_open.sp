pump open: line, detectors and pump with the strobe's tap loads, the line's bias held at vd and the pump's outputs free
.include header.spice
.include cells.spice
.param tclk=312.5p vd0=0 cycles=6 step=1.5p sumlevel=0.73 cm=0.35
.param b1=0 b2=0 b3=0 b4=0 b5=0 t0=0 t1=0 t2=0 t3=1 t4=0
.options method=trap


vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* clock, cml levels with edges of 6% of the period behind 100 ohm
vclkp clk_p_src 0 pulse({vdd-0.3} {vdd} 0 {0.06*tclk} {0.06*tclk} {0.44*tclk} {tclk})
vclkn clk_n_src 0 pulse({vdd} {vdd-0.3} 0 {0.06*tclk} {0.06*tclk} {0.44*tclk} {tclk})
rclkp clk_p_src clk_p 100
rclkn clk_n_src clk_n 100
cw_clk_p clk_p 0 {1f*wire_scale*cap_scale}
cw_clk_n clk_n 0 {1f*wire_scale*cap_scale}

* band, trim and force through the output resistance of a logic gate
vb1 bt1_drive 0 {b1*vdd}
rvb1 bt1_drive bt1 1k
vb2 bt2_drive 0 {b2*vdd}
rvb2 bt2_drive bt2 1k
vb3 bt3_drive 0 {b3*vdd}
rvb3 bt3_drive bt3 1k
vb4 bt4_drive 0 {b4*vdd}
rvb4 bt4_drive bt4 1k
vb5 bt5_drive 0 {b5*vdd}
rvb5 bt5_drive bt5 1k
vt0 trim0_drive 0 {t0*vdd}
rvt0 trim0_drive trim0 1k
vt1 trim1_drive 0 {t1*vdd}
rvt1 trim1_drive trim1 1k
vt2 trim2_drive 0 {t2*vdd}
rvt2 trim2_drive trim2 1k
vt3 trim3_drive 0 {t3*vdd}
rvt3 trim3_drive trim3 1k
vt4 trim4_drive 0 {t4*vdd}
rvt4 trim4_drive trim4 1k
vff force_fast_drive 0 0
rvff force_fast_drive force_fast 1k
vfs force_slow_drive 0 0
rvfs force_slow_drive force_slow 1k

* the line's bias held at vd, as the loop capacitors hold it; the pump integrates into a copy of the bias input
vhp hp 0 {cm+vd0/2}
vhn hn 0 {cm-vd0/2}
xbias hp hn vbn vbp ibias vdd 0 bias_vi
xbiasl vcp vcn vbnl vbpl ibiasl vdd 0 bias_vi
xcp xap xan xbp xbn force_slow force_fast bt1 bt2 bt3 bt4 bt5 trim0 trim1 trim2 trim3 trim4 ibias vcp vcn vdd 0 charge_pump

xline clk_p clk_n tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n tap5p tap5n
+ tap6p tap6n tap7p tap7n tap8p tap8n vbn vbp bt1 bt2 bt3 bt4 bt5 vdd 0 delay_line

* detectors wired as in the strobe, one a and one b input on every tap
xxora tap0p tap0n tap4p tap4n xap xan vdd 0 xor_detector
xxorb tap4p tap4n tap8n tap8p xbn xbp vdd 0 xor_detector
xdxor0 tap8p tap8n tap0p tap0n dxor0p dxor0n vdd 0 xor_detector
xdxor1 tap1p tap1n tap5p tap5n dxor1p dxor1n vdd 0 xor_detector
xdxor2 tap2p tap2n tap6p tap6n dxor2p dxor2n vdd 0 xor_detector
xdxor3 tap3p tap3n tap7p tap7n dxor3p dxor3n vdd 0 xor_detector
xdxor5 tap5p tap5n tap1n tap1p dxor5p dxor5n vdd 0 xor_detector
xdxor6 tap6p tap6n tap2n tap2p dxor6p dxor6n vdd 0 xor_detector
xdxor7 tap7p tap7n tap3n tap3p dxor7p dxor7n vdd 0 xor_detector

* converters
xconv0 tap0p tap0n conv0 conv0b vdd 0 cml_to_cmos
xconv1 tap1p tap1n conv1 conv1b vdd 0 cml_to_cmos
xconv2 tap2p tap2n conv2 conv2b vdd 0 cml_to_cmos
xconv3 tap3p tap3n conv3 conv3b vdd 0 cml_to_cmos
xconv4 tap4p tap4n conv4 conv4b vdd 0 cml_to_cmos
xconv5 tap5p tap5n conv5 conv5b vdd 0 cml_to_cmos
xconv6 tap6p tap6n conv6 conv6b vdd 0 cml_to_cmos
xconv7 tap7p tap7n conv7 conv7b vdd 0 cml_to_cmos
xconv8 tap8p tap8n conv8 conv8b vdd 0 cml_to_cmos

* selector trees at code 0, dummy mux input on tap8
xodd tap1p tap1n tap3p tap3n tap5p tap5n tap7p tap7n 0 high 0 high 0 high oddp oddn vdd 0 mux_tree
xeven tap0p tap0n tap2p tap2n tap4p tap4n tap6p tap6n 0 high 0 high 0 high evenp evenn vdd 0 mux_tree
xdmux tap8p tap8n vdd vdd vdd 0 dmuxp dmuxn vdd 0 mux2

* wire on the load outputs
cw_xap xap 0 {0.15f*wire_scale*cap_scale}
cw_xan xan 0 {0.15f*wire_scale*cap_scale}
cw_xbp xbp 0 {0.15f*wire_scale*cap_scale}
cw_xbn xbn 0 {0.15f*wire_scale*cap_scale}
cw_ibias ibias 0 {0.15f*wire_scale*cap_scale}
cw_vbnl vbnl 0 {0.15f*wire_scale*cap_scale}
cw_vbpl vbpl 0 {0.15f*wire_scale*cap_scale}
cw_ibiasl ibiasl 0 {0.15f*wire_scale*cap_scale}
cw_vcp vcp 0 {1f*wire_scale*cap_scale}
cw_vcn vcn 0 {1f*wire_scale*cap_scale}
cw_oddp oddp 0 {1f*wire_scale*cap_scale}
cw_oddn oddn 0 {1f*wire_scale*cap_scale}
cw_evenp evenp 0 {1f*wire_scale*cap_scale}
cw_evenn evenn 0 {1f*wire_scale*cap_scale}
cw_dmuxp dmuxp 0 {0.15f*wire_scale*cap_scale}
cw_dmuxn dmuxn 0 {0.15f*wire_scale*cap_scale}
cw_conv0 conv0 0 {0.15f*wire_scale*cap_scale}
cw_conv0b conv0b 0 {0.15f*wire_scale*cap_scale}
cw_conv1 conv1 0 {0.15f*wire_scale*cap_scale}
cw_conv1b conv1b 0 {0.15f*wire_scale*cap_scale}
cw_conv2 conv2 0 {0.15f*wire_scale*cap_scale}
cw_conv2b conv2b 0 {0.15f*wire_scale*cap_scale}
cw_conv3 conv3 0 {0.15f*wire_scale*cap_scale}
cw_conv3b conv3b 0 {0.15f*wire_scale*cap_scale}
cw_conv4 conv4 0 {0.15f*wire_scale*cap_scale}
cw_conv4b conv4b 0 {0.15f*wire_scale*cap_scale}
cw_conv5 conv5 0 {0.15f*wire_scale*cap_scale}
cw_conv5b conv5b 0 {0.15f*wire_scale*cap_scale}
cw_conv6 conv6 0 {0.15f*wire_scale*cap_scale}
cw_conv6b conv6b 0 {0.15f*wire_scale*cap_scale}
cw_conv7 conv7 0 {0.15f*wire_scale*cap_scale}
cw_conv7b conv7b 0 {0.15f*wire_scale*cap_scale}
cw_conv8 conv8 0 {0.15f*wire_scale*cap_scale}
cw_conv8b conv8b 0 {0.15f*wire_scale*cap_scale}
cw_dxor0p dxor0p 0 {0.15f*wire_scale*cap_scale}
cw_dxor0n dxor0n 0 {0.15f*wire_scale*cap_scale}
cw_dxor1p dxor1p 0 {0.15f*wire_scale*cap_scale}
cw_dxor1n dxor1n 0 {0.15f*wire_scale*cap_scale}
cw_dxor2p dxor2p 0 {0.15f*wire_scale*cap_scale}
cw_dxor2n dxor2n 0 {0.15f*wire_scale*cap_scale}
cw_dxor3p dxor3p 0 {0.15f*wire_scale*cap_scale}
cw_dxor3n dxor3n 0 {0.15f*wire_scale*cap_scale}
cw_dxor5p dxor5p 0 {0.15f*wire_scale*cap_scale}
cw_dxor5n dxor5n 0 {0.15f*wire_scale*cap_scale}
cw_dxor6p dxor6p 0 {0.15f*wire_scale*cap_scale}
cw_dxor6n dxor6n 0 {0.15f*wire_scale*cap_scale}
cw_dxor7p dxor7p 0 {0.15f*wire_scale*cap_scale}
cw_dxor7n dxor7n 0 {0.15f*wire_scale*cap_scale}


* the pump's outputs from vd, with the summing nodes where the pump holds them
.ic v(vcp)={0.35+vd0/2} v(vcn)={0.35-vd0/2} v(xcp.sp)={sumlevel*vdd} v(xcp.sn)={sumlevel*vdd}

.tran {step} {cycles*tclk} 0 {step}
.control
run
set wr_singlescale
wrdata open.out v(tap0p) v(tap0n) v(tap8p) v(tap8n) v(vcp) v(vcn)
echo "open bench done"
.endc
.end
