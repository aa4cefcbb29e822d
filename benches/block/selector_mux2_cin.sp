selector mux2: input capacitance in both select states
.include header.spice
.include ../../analog/mux2.sp
.options method=trap

vsupply vdd 0 {vdd}
vap ap 0 dc {vdd-0.15} ac 1
van an 0 {vdd-0.15}
vbp bp 0 dc {vdd-0.15} ac 0
vbn bn 0 {vdd-0.15}
vsel sel 0 {vdd}
vselb selb 0 0
xdut ap an bp bn sel selb outp outn vdd 0 mux2

* next stage and bus wire
cbusp outp 0 {1f*wire_scale*cap_scale}
cbusn outn 0 {1f*wire_scale*cap_scale}
xnext outp outn outp outn vdd 0 nextp nextn vdd 0 mux2
rnextp vdd nextp 1k
rnextn vdd nextn 1k

.control
set width=200
op
let vs = v(vdd)
let vmid = v(vdd)-0.15
let vlow = v(vdd)-0.3
set vhigh = "$&vs"
set vmid = "$&vmid"
set vlow = "$&vlow"

* a failed ac leaves the last plot current, whose stale branch current would pass for the figure, so
* every analysis starts from no plot and a failed one leaves cin at -1

* input a balanced, a selected then b selected
alter vsel dc=$vhigh
alter vselb dc=0
destroy all
ac lin 1 3.2e9 3.2e9
let cin = -1
let cin = -imag(vap#branch)/(2*pi*3.2e9)*1e15
if cin < 0
  echo "result measure_failed input_a_balanced_sel1"
  quit 1
end
echo "result input_a_balanced_sel1_cin_ff $&cin"
alter vsel dc=0
alter vselb dc=$vhigh
destroy all
ac lin 1 3.2e9 3.2e9
let cin = -1
let cin = -imag(vap#branch)/(2*pi*3.2e9)*1e15
if cin < 0
  echo "result measure_failed input_a_balanced_sel0"
  quit 1
end
echo "result input_a_balanced_sel0_cin_ff $&cin"

* input a held high
alter vap dc=$vhigh
alter van dc=$vlow
alter vsel dc=$vhigh
alter vselb dc=0
destroy all
ac lin 1 3.2e9 3.2e9
let cin = -1
let cin = -imag(vap#branch)/(2*pi*3.2e9)*1e15
if cin < 0
  echo "result measure_failed input_a_high_sel1"
  quit 1
end
echo "result input_a_high_sel1_cin_ff $&cin"
alter vsel dc=0
alter vselb dc=$vhigh
destroy all
ac lin 1 3.2e9 3.2e9
let cin = -1
let cin = -imag(vap#branch)/(2*pi*3.2e9)*1e15
if cin < 0
  echo "result measure_failed input_a_high_sel0"
  quit 1
end
echo "result input_a_high_sel0_cin_ff $&cin"

* input b balanced
alter vap dc=$vmid
alter van dc=$vmid
alter vap ac=0
alter vbp ac=1
alter vsel dc=$vhigh
alter vselb dc=0
destroy all
ac lin 1 3.2e9 3.2e9
let cin = -1
let cin = -imag(vbp#branch)/(2*pi*3.2e9)*1e15
if cin < 0
  echo "result measure_failed input_b_balanced_sel1"
  quit 1
end
echo "result input_b_balanced_sel1_cin_ff $&cin"
alter vsel dc=0
alter vselb dc=$vhigh
destroy all
ac lin 1 3.2e9 3.2e9
let cin = -1
let cin = -imag(vbp#branch)/(2*pi*3.2e9)*1e15
if cin < 0
  echo "result measure_failed input_b_balanced_sel0"
  quit 1
end
echo "result input_b_balanced_sel0_cin_ff $&cin"
.endc
.end
