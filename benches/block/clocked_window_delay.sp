window delay at a 3.2 GHz clock, loaded with a flop data input
.include ../../analog/window_delay.sp
.include ../../analog/retime_flop.sp
.param tck=312.5p
.param edge=18p

vdd vdd 0 {vdd}
vdut vddd 0 {vdd}

* converter stand-in, a source behind 500 ohm and a kit inverter chain
vsrc src 0 pulse(0 {vdd} {100p} {edge} {edge} {tck/2-edge} {tck})
rsrc src in0 500
Np1 in1 in0 vdd vdd pmos_rvt nfin=2 l=21n
Nn1 in1 in0 0 0 nmos_rvt nfin=2 l=21n
Np2 in in1 vdd vdd pmos_lvt nfin=4 l=21n
Nn2 in in1 0 0 nmos_lvt nfin=4 l=21n
cin in 0 {0.15f*wire_scale*cap_scale}

xdut in out vddd 0 window_delay

* next stage, a retime flop data input, its clock from the same chain
cout out 0 {0.15f*wire_scale*cap_scale}
xload out in ql vdd 0 retime_flop

.options method=trap
.control
tran 0.25p 1.5n
let vh = v(vdd)[0]/2
let tir = -1
let tor = -1
let tif = -1
let tof = -1
meas tran tir when v(in)=$&vh rise=3
meas tran tor when v(out)=$&vh rise=3
meas tran tif when v(in)=$&vh fall=3
meas tran tof when v(out)=$&vh fall=3
if tir < 0 | tor < tir | tif < 0 | tof < tif
  echo "error: window delay edges missing"
  quit 1
end
let w_rise_ps = (tor-tir)*1e12
let w_fall_ps = (tof-tif)*1e12
print w_rise_ps w_fall_ps
echo "clocked bench done"
.endc
.end
