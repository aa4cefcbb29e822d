* delay line tuning bench
.include header.spice
.include netlist.spice
.include stimulus.spice

vdd_line vdd_line 0 {vdd}
vdd_aux vdd 0 {vdd}

* clock source, 300 ohm and 15 ps edges
vclkp srcp 0 pulse({vdd-0.3} {vdd} {tclk/4} 15p 15p {tclk/2-15p} {tclk})
vclkn srcn 0 pulse({vdd} {vdd-0.3} {tclk/4} 15p 15p {tclk/2-15p} {tclk})
rclkp srcp clk_p 300
rclkn srcn clk_n 300
cclkp clk_p 0 {1f*wire_scale*cap_scale}
cclkn clk_n 0 {1f*wire_scale*cap_scale}

* band
vbt1 bt1 0 {band1*vdd}
vbt2 bt2 0 {band2*vdd}
vbt3 bt3 0 {band3*vdd}
vbt4 bt4 0 {band4*vdd}
vbt5 bt5 0 {band5*vdd}

* bias
xbias vcp vcn vbn vbp ibias vdd 0 bias_vi
Npump ibias ibias vdd vdd pmos_slvt nfin=16 l=42n $ stands in for the pump input diode

xline clk_p clk_n tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n tap5p tap5n
+ tap6p tap6n tap7p tap7n tap8p tap8n vbn vbp bt1 bt2 bt3 bt4 bt5 vdd_line 0 delay_line

* other tap loads, mux, two detectors and converter
xbiasload vcp vcn vbnload vbpload ibiasload vdd 0 bias_vi
Nloadpump ibiasload ibiasload vdd vdd pmos_slvt nfin=16 l=42n $ stands in for the pump input diode
xm0 tap0p tap0n m0p m0n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xd0 tap0p tap0n d0p d0n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xe0 tap0p tap0n e0p e0n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xc0 tap0p tap0n c0p c0n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xm1 tap1p tap1n m1p m1n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xd1 tap1p tap1n d1p d1n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xe1 tap1p tap1n e1p e1n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xc1 tap1p tap1n c1p c1n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xm2 tap2p tap2n m2p m2n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xd2 tap2p tap2n d2p d2n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xe2 tap2p tap2n e2p e2n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xc2 tap2p tap2n c2p c2n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xm3 tap3p tap3n m3p m3n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xd3 tap3p tap3n d3p d3n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xe3 tap3p tap3n e3p e3n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xc3 tap3p tap3n c3p c3n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xm4 tap4p tap4n m4p m4n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xd4 tap4p tap4n d4p d4n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xe4 tap4p tap4n e4p e4n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xc4 tap4p tap4n c4p c4n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xm5 tap5p tap5n m5p m5n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xd5 tap5p tap5n d5p d5n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xe5 tap5p tap5n e5p e5n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xc5 tap5p tap5n c5p c5n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xm6 tap6p tap6n m6p m6n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xd6 tap6p tap6n d6p d6n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xe6 tap6p tap6n e6p e6n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xc6 tap6p tap6n c6p c6n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xm7 tap7p tap7n m7p m7n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xd7 tap7p tap7n d7p d7n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xe7 tap7p tap7n e7p e7n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xc7 tap7p tap7n c7p c7n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xm8 tap8p tap8n m8p m8n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xd8 tap8p tap8n d8p d8n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xe8 tap8p tap8n e8p e8n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xc8 tap8p tap8n c8p c8n vbnload vbpload bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell

.options method=trap
.control
run
let iline = -i(vdd_line)
wrdata line.out v(clk_p) v(clk_n) v(tap0p) v(tap0n) v(tap1p) v(tap1n) v(tap2p) v(tap2n) v(tap3p) v(tap3n) v(tap4p) v(tap4n) v(tap5p) v(tap5n) v(tap6p) v(tap6n) v(tap7p) v(tap7n) v(tap8p) v(tap8n) v(vcp) v(vcn) iline v(vbn) v(vbp)
echo "line bench done"
.endc
.end
