selector interpolator: input capacitance with no unit and with every unit on the odd input
.include header.spice
.include ../../analog/interpolator.sp
.include ../../analog/cml_to_cmos.sp
.options method=trap

vsupply vdd 0 {vdd}
vop op 0 dc {vdd-0.15} ac 1
von on 0 {vdd-0.15}
vep ep 0 dc {vdd-0.15} ac 0
ven en 0 {vdd-0.15}
vweight weight 0 0
xdut op on ep en weight weight weight weight weight weight weight weight outp outn vdd 0 interpolator
xbuffer outp outn strobep stroben vdd 0 cml_to_cmos

.control
set width=200
op
let vs = v(vdd)
set vhigh = "$&vs"

* a failed ac leaves the last plot current, whose stale branch current would pass for the figure, so
* every analysis starts from no plot and a failed one leaves cin at -1

* odd input
destroy all
ac lin 1 3.2e9 3.2e9
let cin = -1
let cin = -imag(vop#branch)/(2*pi*3.2e9)*1e15
if cin < 0
  echo "result measure_failed odd_input_no_units"
  quit 1
end
echo "result odd_input_no_units_cin_ff $&cin"
alter vweight dc=$vhigh
destroy all
ac lin 1 3.2e9 3.2e9
let cin = -1
let cin = -imag(vop#branch)/(2*pi*3.2e9)*1e15
if cin < 0
  echo "result measure_failed odd_input_all_units"
  quit 1
end
echo "result odd_input_all_units_cin_ff $&cin"

* even input
alter vop ac=0
alter vep ac=1
alter vweight dc=0
destroy all
ac lin 1 3.2e9 3.2e9
let cin = -1
let cin = -imag(vep#branch)/(2*pi*3.2e9)*1e15
if cin < 0
  echo "result measure_failed even_input_no_units"
  quit 1
end
echo "result even_input_no_units_cin_ff $&cin"
alter vweight dc=$vhigh
destroy all
ac lin 1 3.2e9 3.2e9
let cin = -1
let cin = -imag(vep#branch)/(2*pi*3.2e9)*1e15
if cin < 0
  echo "result measure_failed even_input_all_units"
  quit 1
end
echo "result even_input_all_units_cin_ff $&cin"
.endc
.end
