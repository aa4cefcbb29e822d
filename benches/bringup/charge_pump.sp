* behavioural charge pump for loop bring-up
.subckt charge_pump xap xan xbp xbn force_slow force_fast bt1 bt2 bt3 bt4 bt5 trim0 trim1 trim2 trim3 trim4 ibias vcp vcn vdd vss
vib vdd ibias 0
bband band vss v = pwr(1.35, -min(5, max(0, (v(bt1)+v(bt2)+v(bt3)+v(bt4)+v(bt5)) / 0.7)))
btrim trim vss v = (8 + (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4)) / 0.7) / 16
bicp icp vss v = i(vib) * 1.2 * v(band) * v(trim)
bfast fast vss v = v(force_fast) > 0.35 ? 1 : 0
bslow slow vss v = v(force_slow) > 0.35 ? 1 : 0
bsteer steer vss v = (1 - v(fast)) * (1 - v(slow)) * (tanh((v(xap) - v(xan)) / 0.02) + tanh((v(xbp) - v(xbn)) / 0.02)) + 2 * (v(fast) - v(slow)) * (1 - v(fast) * v(slow))
* differential current plus common-mode feedback to vdd/2
bp vss vcp i = v(icp) * v(steer) / 2 + 50u * (v(vdd) / 2 - (v(vcp) + v(vcn)) / 2) / 0.1
bn vss vcn i = -v(icp) * v(steer) / 2 + 50u * (v(vdd) / 2 - (v(vcp) + v(vcn)) / 2) / 0.1
cp vcp vss 200f
cn vcn vss 200f
.ends
