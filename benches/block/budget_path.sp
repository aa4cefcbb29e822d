* strobe path at a fixed control: receiver, one line stage with its tap loads, the odd tree's passing branch,
* interpolator and output buffer, at code 56 (tap 7 through the odd tree, every unit on the odd input)
.include header.spice
.include cells.spice
.param tclk=312.5p tedge=18.75p vcm=0.35 vd=0
.param band1=0 band2=0 band3=0 band4=0 band5=0

vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* reference clock, cml levels from a 1 kohm driver
vclkp clk_p_src 0 pulse({vdd-0.3} {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkn clk_n_src 0 pulse({vdd} {vdd-0.3} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
rclkp clk_p_src clk_p 1k
rclkn clk_n_src clk_n 1k
cw_clk_p clk_p 0 {1f*wire_scale*cap_scale}
cw_clk_n clk_n 0 {1f*wire_scale*cap_scale}

* control held at lock, band
vcp vcp 0 {vcm+vd/2}
vcn vcn 0 {vcm-vd/2}
vbt1 bt1 0 {band1*vdd}
vbt2 bt2 0 {band2*vdd}
vbt3 bt3 0 {band3*vdd}
vbt4 bt4 0 {band4*vdd}
vbt5 bt5 0 {band5*vdd}
xbias vcp vcn vbn vbp ibias vdd 0 bias_vi
Nipump ibias ibias ipump vdd pmos_lvt nfin=100 l=42n $ copy of the pump's input diode
Nipumps ipump 0 vdd vdd pmos_lvt nfin=100 l=21n $ copy of the pump's always-on switch
cw_ipump ipump 0 {0.15f*wire_scale*cap_scale}

* receiver, the stage under test and two stages of load
xrx clk_p clk_n tap0p tap0n vbn vbp bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xs1 tap0p tap0n tap1p tap1n vbn vbp bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xs2 tap1p tap1n tap2p tap2n vbn vbp bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xs3 tap2p tap2n tap3p tap3n vbn vbp bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
cw_tap0p tap0p 0 {1f*wire_scale*cap_scale}
cw_tap0n tap0n 0 {1f*wire_scale*cap_scale}
cw_tap1p tap1p 0 {1f*wire_scale*cap_scale}
cw_tap1n tap1n 0 {1f*wire_scale*cap_scale}
cw_tap2p tap2p 0 {1f*wire_scale*cap_scale}
cw_tap2n tap2n 0 {1f*wire_scale*cap_scale}
cw_tap3p tap3p 0 {1f*wire_scale*cap_scale}
cw_tap3n tap3n 0 {1f*wire_scale*cap_scale}

* every tap drives one a and one b detector input, a converter and a mux input
xxa0 tap0p tap0n tap2p tap2n xa0p xa0n vdd 0 xor_detector
xxb0 tap2p tap2n tap0p tap0n xb0p xb0n vdd 0 xor_detector
xconv0 tap0p tap0n conv0 conv0b vdd 0 cml_to_cmos
xmux0 tap0p tap0n vdd vdd high 0 mux0p mux0n vdd 0 mux2
xxa1 tap1p tap1n tap3p tap3n xa1p xa1n vdd 0 xor_detector
xxb1 tap3p tap3n tap1p tap1n xb1p xb1n vdd 0 xor_detector
xconv1 tap1p tap1n conv1 conv1b vdd 0 cml_to_cmos
* odd tree branch: the stage's tap passes xhigh, xpair and xpolarity, the idle inputs carry other taps
xhigh tap1p tap1n tap3p tap3n high 0 highp highn vdd 0 mux2
cw_highp highp 0 {1f*wire_scale*cap_scale}
cw_highn highn 0 {1f*wire_scale*cap_scale}
* selector path
xpair highp highn tap2p tap2n high 0 pairp pairn vdd 0 mux2
cw_pairp pairp 0 {1f*wire_scale*cap_scale}
cw_pairn pairn 0 {1f*wire_scale*cap_scale}
xshape_pair pairp pairn vdd 0 edge_shaper fins=18
xpolarity pairn pairp pairp pairn 0 high oddp oddn vdd 0 mux2
xshape_out oddp oddn vdd 0 edge_shaper fins=22
cw_oddp oddp 0 {1f*wire_scale*cap_scale}
cw_oddn oddn 0 {1f*wire_scale*cap_scale}

* interpolator with every unit on the odd input, the even input on a later tap
xinterp oddp oddn tap3n tap3p high high high high high high high high intp intn vdd 0 interpolator
cw_intp intp 0 {1f*wire_scale*cap_scale}
cw_intn intn 0 {1f*wire_scale*cap_scale}

* output buffer into the next stage
xcout intp intn strobe_p strobe_n vdd 0 cml_to_cmos
Nloadpn loadp strobe_p 0 0 nmos_rvt nfin=2 l=21n
Nloadpp loadp strobe_p vdd vdd pmos_rvt nfin=2 l=21n
Nloadnn loadn strobe_n 0 0 nmos_rvt nfin=2 l=21n
Nloadnp loadn strobe_n vdd vdd pmos_rvt nfin=2 l=21n
cw_loadp loadp 0 {0.15f*wire_scale*cap_scale}
cw_loadn loadn 0 {0.15f*wire_scale*cap_scale}
cw_strobe_p strobe_p 0 {1f*wire_scale*cap_scale}
cw_strobe_n strobe_n 0 {1f*wire_scale*cap_scale}
* end selector path

* kicks
* run
.end
