* behavioural modified xor for loop bring-up
.subckt xor_detector ap an bp bn outp outn vdd vss
bx x vss v = -tanh((v(ap) - v(an)) / 0.05) * tanh((v(bp) - v(bn)) / 0.05)
boutp outp vss v = 0.45 + 0.1 * v(x)
boutn outn vss v = 0.45 - 0.1 * v(x)
.ends
