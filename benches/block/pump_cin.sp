pump cin: detector input capacitance at the a and b ports
.include header.spice
.include ../../analog/xor_detector.sp
.include ../../analog/charge_pump.sp
.param swing=0.3
.options method=trap

vsup vdd 0 {vdd}
vap ap 0 dc {vdd-swing/2} ac 1
van an 0 {vdd-swing/2}
vbp bp 0 dc {vdd-swing/2} ac 0
vbn bn 0 {vdd-swing/2}
xdut ap an bp bn outp outn vdd 0 xor_detector

* pump pair as the load
xcp outp outn vdd 0 0 0 0 0 0 0 0 0 0 0 vdd 0 ibias vcp vcn vdd 0 charge_pump
rib ibias 0 {12k*res_scale}

.control
set width=200
op
let supply = v(vdd)
let half = supply-0.15
let high = supply
let low = supply-0.3
set half = "$&half"
set high = "$&high"
set low = "$&low"

* at the crossing, every input at mid level
ac lin 1 3.2e9 3.2e9
let cap = -imag(vap#branch)/(2*pi*3.2e9)*1e15
echo "result a_crossing_ff $&cap"
alter vap ac=0
alter vbp ac=1
ac lin 1 3.2e9 3.2e9
let cap = -imag(vbp#branch)/(2*pi*3.2e9)*1e15
echo "result b_crossing_ff $&cap"

* a switching while b rests low
alter vbp dc=$low
alter vbn dc=$high
alter vap ac=1
alter vbp ac=0
ac lin 1 3.2e9 3.2e9
let cap = -imag(vap#branch)/(2*pi*3.2e9)*1e15
echo "result a_b_low_ff $&cap"

* b switching while a rests low
alter vbp dc=$half
alter vbn dc=$half
alter vap dc=$low
alter van dc=$high
alter vap ac=0
alter vbp ac=1
ac lin 1 3.2e9 3.2e9
let cap = -imag(vbp#branch)/(2*pi*3.2e9)*1e15
echo "result b_a_low_ff $&cap"
echo "input bench done"
.endc
.end
