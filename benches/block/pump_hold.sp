pump hold: the pump released at a preset vd with the detectors at lock, so no net current flows
.include header.spice
.include ../../analog/charge_pump.sp
.param ib=90u vd0=0 hi=0.08 lo=0.33 tstop=1.2n sumlevel=0.73
.param b1=0 b2=0 b3=0 b4=0 b5=0 t0=0 t1=0 t2=0 t3=1 t4=0
.options method=trap

vsup vdd 0 {vdd}
vpump vpump 0 {vdd}

* detectors at lock, pair a into sp and pair b into sn
vxap xap 0 {vdd-hi}
vxan xan 0 {vdd-lo}
vxbp xbp 0 {vdd-lo}
vxbn xbn 0 {vdd-hi}

iref vdd ibd {ib}
Nibd ibd ibd 0 0 nmos_lvt nfin=8 l=42n
Nibm ibias ibd 0 0 nmos_lvt nfin=8 l=42n

vff force_fast 0 0
vfs force_slow 0 0
vb1 bt1_drive 0 {b1*vdd}
rvb1 bt1_drive bt1 1k
vb2 bt2_drive 0 {b2*vdd}
rvb2 bt2_drive bt2 1k
vb3 bt3_drive 0 {b3*vdd}
rvb3 bt3_drive bt3 1k
vb4 bt4_drive 0 {b4*vdd}
rvb4 bt4_drive bt4 1k
vb5 bt5_drive 0 {b5*vdd}
rvb5 bt5_drive bt5 1k
vt0 trim0_drive 0 {t0*vdd}
rvt0 trim0_drive trim0 1k
vt1 trim1_drive 0 {t1*vdd}
rvt1 trim1_drive trim1 1k
vt2 trim2_drive 0 {t2*vdd}
rvt2 trim2_drive trim2 1k
vt3 trim3_drive 0 {t3*vdd}
rvt3 trim3_drive trim3 1k
vt4 trim4_drive 0 {t4*vdd}
rvt4 trim4_drive trim4 1k

xcp xap xan xbp xbn force_slow force_fast bt1 bt2 bt3 bt4 bt5 trim0 trim1 trim2 trim3 trim4 ibias vcp vcn vpump 0 charge_pump

* bias_vi steering pair as the load, at its size; its resistors are those of the first stand-in over sixteen
Nlp lp vcp ls 0 nmos_slvt nfin=384 l=42n
Nln ln vcn ls 0 nmos_slvt nfin=384 l=42n
rlp vdd lp {312.5*res_scale}
rln vdd ln {312.5*res_scale}
rls ls 0 {125*res_scale}
cwp vcp 0 {1f*wire_scale*cap_scale}
cwn vcn 0 {1f*wire_scale*cap_scale}

.ic v(vcp)={0.35+vd0/2} v(vcn)={0.35-vd0/2} v(xcp.sp)={sumlevel*vdd} v(xcp.sn)={sumlevel*vdd}

.tran 1p {tstop} 0 1p
.control
run
let vd = v(vcp)-v(vcn)
let apart = v(xcp.sp)-v(xcp.sn)
meas tran early avg vd from=0.8n to=0.9n
meas tran late avg vd from=1.1n to=1.2n
meas tran spread avg apart from=0.9n to=1.2n
let drift = (late-early)/0.3
let ends = time[length(time)-1]*1e9
echo "result vd_v $&late"
echo "result apart_v $&spread"
echo "result drift_v_per_ns $&drift"
echo "result end_ns $&ends"
echo "hold bench done"
.endc
.end
