* delay line bias against control
.include header.spice
.include netlist.spice
.include stimulus.spice

vdd vdd 0 {vdd}
vdd_cell vdd_cell 0 {vdd}
vcp vcp 0 {vcm}
vcn vcn 0 {vcm}

xbias vcp vcn vbn vbp ibias vdd 0 bias_vi
vpump ipumpd ibias 0
Nipump ipumpd ipumpd ipump vdd pmos_lvt nfin=100 l=42n $ copy of the pump's input diode
Nipumps ipump 0 vdd vdd pmos_lvt nfin=100 l=21n $ copy of the pump's always-on switch

* one cell held with inp high, so outn sits at the low level, and a line on the same bias
vinp inp 0 {vdd}
vinn inn 0 {vdd-0.3}
xcell inp inn outp outn vbn vbp 0 0 0 0 0 vdd_cell 0 delay_cell
xline inp inn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n vbn vbp 0 0 0 0 0 vdd 0 delay_line
.end
