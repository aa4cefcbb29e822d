pump law: steering pair currents of the pump at dc, both pairs driven fully and apart, for each band, trim and ibias
.include header.spice
.include ../../analog/charge_pump.sp
.param hi=0.08 lo=0.33 sumlevel=0.73

vsup vdd 0 {vdd}
vpump vpump 0 {vdd}

* detector outputs at their levels, pair a into sp and pair b into sn, so the integrator holds at dc
vxap xap 0 {vdd-hi}
vxan xan 0 {vdd-lo}
vxbp xbp 0 {vdd-lo}
vxbn xbn 0 {vdd-hi}

* tail copy as bias_vi sinks it
iref vdd ibd 90u
Nibd ibd ibd 0 0 nmos_lvt nfin=8 l=42n
Nibm ibias ibd 0 0 nmos_lvt nfin=8 l=42n

vff force_fast 0 0
vfs force_slow 0 0
vb1 bt1 0 0
vb2 bt2 0 0
vb3 bt3 0 0
vb4 bt4 0 0
vb5 bt5 0 0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0

xcp xap xan xbp xbn force_slow force_fast bt1 bt2 bt3 bt4 bt5 trim0 trim1 trim2 trim3 trim4 ibias vcp vcn vpump 0 charge_pump

* bias_vi steering pair as the load, at its size; its resistors are those of the first stand-in over sixteen
Nlp lp vcp ls 0 nmos_slvt nfin=384 l=42n
Nln ln vcn ls 0 nmos_slvt nfin=384 l=42n
rlp vdd lp {312.5*res_scale}
rln vdd ln {312.5*res_scale}
rls ls 0 {125*res_scale}

* the integrator has no dc feedback, so its outputs are held at vd = 0 for the operating point, as the loop
* holds them at lock; with them free the operating point failed at random settings at ff
vhp vcp 0 0.35
vhn vcn 0 0.35
.nodeset v(xcp.sp)={sumlevel*vdd} v(xcp.sn)={sumlevel*vdd}

* at ff and -40 c one setting in twenty did not solve, with or without the nodeset, until every node had 1 tohm
* to ground, which draws under 1 pa
.options rshunt=1e12

.control
* law steps
echo "result c_farad $&@c.xcp.cfp[capacitance]"
echo "dc law bench done"
.endc
.end
