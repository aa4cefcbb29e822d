* delay line bias against control
.include header.spice
.include netlist.spice

vdd vdd 0 {vdd}
vdd_cell vdd_cell 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vmid mid 0 {vdd/2}
vcp vcp mid 0
vcn mid vcn 0
vpump pump ibias 0
Npump pump pump vdd vdd pmos_slvt nfin=16 l=42n $ stands in for the pump input diode

xbias vcp vcn vbn vbp ibias vdd_bias 0 bias_vi

* one cell held with inp high, so outn sits at the low level
vinp inp 0 {vdd}
vinn inn 0 {vdd-0.3}
xcell inp inn outp outn vbn vbp 0 0 0 0 0 vdd_cell 0 delay_cell

* a whole line on the bias nets
xline inp inn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n vbn vbp 0 0 0 0 0 vdd 0 delay_line

.control
foreach vd -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35
  alter vcp = $vd/2
  alter vcn = $vd/2
  op
  let tail = -i(vdd_cell)
  let pump = i(vpump)
  let bias = -i(vdd_bias)
  echo "point vd $vd tail $&tail ibias $&pump bias $&bias vbn $&v(vbn) vbp $&v(vbp) low $&v(outn) high $&v(outp)"
end
echo "line vi bench done"
.endc
.end
