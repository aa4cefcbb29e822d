selector mux2: delay of each input and feed-through of the idle input at 3.2 ghz
.include header.spice
.include ../../analog/mux2.sp
.include selector_source.sp
.param period=312.5p edge=18p
.param source_load=1.9k source_cap=2f
.options method=trap

vsupply vdd 0 {vdd}
vdut vdut 0 {vdd}
vclocka clocka 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vclockb clockb 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
vclockab clockab 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
vclockbb clockbb 0 pulse({vdd} 0 {period/4} {edge} {edge} {period/2-edge} {period})
xsourcea clocka clockab ap an vdd 0 selector_source
xsourceb clockb clockbb bp bn vdd 0 selector_source

* select from a cmos inverter with real edges
vselect select 0 {vdd}
Nsn selb select 0 0 nmos_lvt nfin=2 l=21n
Nsp selb select vdd vdd pmos_lvt nfin=2 l=21n
Nsn2 sel selb 0 0 nmos_lvt nfin=2 l=21n
Nsp2 sel selb vdd vdd pmos_lvt nfin=2 l=21n

xdut ap an bp bn sel selb outp outn vdut 0 mux2

* next stage and bus wire
cbusp outp 0 {1f*wire_scale*cap_scale}
cbusn outn 0 {1f*wire_scale*cap_scale}
xnext outp outn outp outn vdd 0 nextp nextn vdd 0 mux2
rnextp vdd nextp 1k
rnextn vdd nextn 1k

.tran 0.5p {16*period}
.control
set width=200

* a selected, both inputs running
run
meas tran vsup avg v(vdd) from=2n to=4n
let vs = vsup
set vhigh = "$&vs"
let in = v(ap)-v(an)
let out = v(outp)-v(outn)
let tin = -1
meas tran tin when in=0 rise=8
let tout = -1
meas tran tout when out=0 rise=8
meas tran outhigh max v(outp) from=2n to=5n
meas tran outlow min v(outp) from=2n to=5n
if tin < 0 or tout < 0
  echo "result measure_failed tin tout"
  quit 1
end
let swing = outhigh-outlow
let lo = outlow+0.1*swing
let hi = outlow+0.9*swing
let edge = -1
meas tran edge trig v(outp) val=$&lo rise=8 targ v(outp) val=$&hi rise=8
meas tran idut avg vdut#branch from=2.5n to=5n
if edge < 0
  echo "result measure_failed edge"
  quit 1
end
let delaya = (tout-tin)*1e12
let edgea = edge*1e12
let power = -idut*vsup*1e3
echo "result delay_a_ps $&delaya output_high $&outhigh output_swing $&swing edge_ps $&edgea power_mw $&power"

* b selected, both inputs running
alter vselect dc=0
run
let in = v(bp)-v(bn)
let out = v(outp)-v(outn)
let tin = -1
meas tran tin when in=0 rise=8
let tout = -1
meas tran tout when out=0 rise=8
if tin < 0 or tout < 0
  echo "result measure_failed tin tout"
  quit 1
end
let delayb = (tout-tin)*1e12
echo "result delay_b_ps $&delayb"

* idle b running, a held
alter vselect dc=$vhigh
alter @vclocka[pulse] = [ 0 0 0 18p 18p 138p 312.5p ]
alter @vclockab[pulse] = [ $vhigh $vhigh 0 18p 18p 138p 312.5p ]
run
let out = v(outp)-v(outn)
meas tran ftmax max out from=2n to=5n
meas tran ftmin min out from=2n to=5n
let feedb = (ftmax-ftmin)*1e3
echo "result feed_b_mvpp $&feedb offset_v $&ftmax"

* idle a running, b held
alter vselect dc=0
alter @vclocka[pulse] = [ 0 $vhigh 0 18p 18p 138p 312.5p ]
alter @vclockab[pulse] = [ $vhigh 0 0 18p 18p 138p 312.5p ]
alter @vclockb[pulse] = [ 0 0 0 18p 18p 138p 312.5p ]
alter @vclockbb[pulse] = [ $vhigh $vhigh 0 18p 18p 138p 312.5p ]
run
let out = v(outp)-v(outn)
meas tran ftmax max out from=2n to=5n
meas tran ftmin min out from=2n to=5n
let feeda = (ftmax-ftmin)*1e3
echo "result feed_a_mvpp $&feeda offset_v $&ftmax"
.endc
.end
