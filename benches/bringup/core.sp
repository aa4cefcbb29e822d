* loop core for bring-up: line, bias, detectors and pump, with the strobe's ports
.subckt strobe clk_p clk_n strobe_p strobe_n clk_div early late rc_done bt1 bt2 bt3 bt4 bt5 trim0 trim1 trim2 trim3 trim4 force_slow force_fast rc_start osel0 osel1 osel2 esel0 esel1 esel2 w0 w1 w2 w3 w4 w5 w6 w7 vcp vcn vdd vss
xrx clk_p clk_n tap0p tap0n vbn vbp bt1 bt2 bt3 bt4 bt5 vdd vss delay_cell
xd1 tap0p tap0n tap1p tap1n vbn vbp bt1 bt2 bt3 bt4 bt5 vdd vss delay_cell
xd2 tap1p tap1n tap2p tap2n vbn vbp bt1 bt2 bt3 bt4 bt5 vdd vss delay_cell
xd3 tap2p tap2n tap3p tap3n vbn vbp bt1 bt2 bt3 bt4 bt5 vdd vss delay_cell
xd4 tap3p tap3n tap4p tap4n vbn vbp bt1 bt2 bt3 bt4 bt5 vdd vss delay_cell
xd5 tap4p tap4n tap5p tap5n vbn vbp bt1 bt2 bt3 bt4 bt5 vdd vss delay_cell
xd6 tap5p tap5n tap6p tap6n vbn vbp bt1 bt2 bt3 bt4 bt5 vdd vss delay_cell
xd7 tap6p tap6n tap7p tap7n vbn vbp bt1 bt2 bt3 bt4 bt5 vdd vss delay_cell
xd8 tap7p tap7n tap8p tap8n vbn vbp bt1 bt2 bt3 bt4 bt5 vdd vss delay_cell
xdummy tap8p tap8n dump dumn vbn vbp bt1 bt2 bt3 bt4 bt5 vdd vss delay_cell
xbias vcp vcn vbn vbp ibias vdd vss bias_vi
xxa tap0p tap0n tap4p tap4n xap xan vdd vss xor_detector
xxb tap4p tap4n tap8p tap8n xbp xbn vdd vss xor_detector
xpump xap xan xbp xbn force_slow force_fast bt1 bt2 bt3 bt4 bt5 trim0 trim1 trim2 trim3 trim4 ibias vcp vcn vdd vss charge_pump
cwp0 tap0p vss {1f*wire_scale*cap_scale}
cwn0 tap0n vss {1f*wire_scale*cap_scale}
cwp1 tap1p vss {1f*wire_scale*cap_scale}
cwn1 tap1n vss {1f*wire_scale*cap_scale}
cwp2 tap2p vss {1f*wire_scale*cap_scale}
cwn2 tap2n vss {1f*wire_scale*cap_scale}
cwp3 tap3p vss {1f*wire_scale*cap_scale}
cwn3 tap3n vss {1f*wire_scale*cap_scale}
cwp4 tap4p vss {1f*wire_scale*cap_scale}
cwn4 tap4n vss {1f*wire_scale*cap_scale}
cwp5 tap5p vss {1f*wire_scale*cap_scale}
cwn5 tap5n vss {1f*wire_scale*cap_scale}
cwp6 tap6p vss {1f*wire_scale*cap_scale}
cwn6 tap6n vss {1f*wire_scale*cap_scale}
cwp7 tap7p vss {1f*wire_scale*cap_scale}
cwn7 tap7n vss {1f*wire_scale*cap_scale}
cwp8 tap8p vss {1f*wire_scale*cap_scale}
cwn8 tap8n vss {1f*wire_scale*cap_scale}
rstp strobe_p vss 1meg
rstn strobe_n vss 1meg
rdiv clk_div vss 1meg
rear early vss 1meg
rlat late vss 1meg
.ends
