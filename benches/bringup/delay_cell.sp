* behavioural delay cell for loop bring-up
.subckt delay_cell inp inn outp outn vbn vbp bt1 bt2 bt3 bt4 bt5 vdd vss
* tail current relative to nominal, from vbn
bcur cur vss v = max(0.2, (v(vbn, vss) - 0.2) / 0.25)
* band: 1.35 per load switched in
bband band vss v = pwr(1.35, min(5, max(0, (v(bt1)+v(bt2)+v(bt3)+v(bt4)+v(bt5)) / 0.7)))
* first-order lag, tau = 20 ps x band / current
bstate vss state i = (tanh((v(inp) - v(inn)) / 0.05) - v(state)) * 1m * v(cur) / v(band)
cstate state vss 20f
rstate state vss 1g
boutp outp vss v = v(vdd) - 0.15 + 0.15 * v(state)
boutn outn vss v = v(vdd) - 0.15 - 0.15 * v(state)
.ends
