pump force: hold, then force_fast and force_slow, each to its rail
.include header.spice
.include ../../analog/charge_pump.sp
.param ib=90u settle=0.3n hold=0.5n up=6.5n down=9.0n hi=0.08 lo=0.33 sumlevel=0.73
.param b1=0 b2=0 b3=0 b4=0 b5=0 t0=0 t1=0 t2=0 t3=0 t4=1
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

* force controls through the output resistance of a logic gate: run, hold, fast, slow
.param t1s={settle} t2s={settle+hold} t3s={settle+hold+up} tend={settle+hold+up+down}
vfs force_slow_drive 0 pwl(0 0 {t1s} 0 {t1s+20p} {vdd} {t2s} {vdd} {t2s+20p} 0 {t3s} 0 {t3s+20p} {vdd})
rvfs force_slow_drive force_slow 1k
vff force_fast_drive 0 pwl(0 0 {t1s} 0 {t1s+20p} {vdd} {t3s} {vdd} {t3s+20p} 0)
rvff force_fast_drive force_fast 1k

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

.ic v(vcp)=0.35 v(vcn)=0.35 v(xcp.sp)={sumlevel*vdd} v(xcp.sn)={sumlevel*vdd}

.tran 1p {tend} 0 1p
.control
run
set wr_singlescale
wrdata force.out v(vcp) v(vcn) v(force_slow) v(force_fast)
echo "force bench done"
.endc
.end
