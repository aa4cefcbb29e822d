pump icp: pump ramp at a fixed detector duty or under force, against band, trim and tail copy
.include header.spice
.include ../../analog/charge_pump.sp
.param per=312.5p duty=0.5 sumdrop=0.26 tfirst=0.5n tstop=2.5n ib=60u ff=1 fs=0 b1=0 b2=0 b3=0 b4=0 b5=0 t0=0 t1=0 t2=0 t3=1 vd0=-0.45
.options method=trap

vsup vdd 0 {vdd}
vpump vpump 0 {vdd}

* detector outputs at 3.2 ghz and at their own levels, true for a share duty of the period
vxp xdp 0 pulse({vdd-0.13} {vdd-0.29} {duty*per} 20p 20p {(1-duty)*per-20p} {per})
vxn xdn 0 pulse({vdd-0.29} {vdd-0.13} {duty*per} 20p 20p {(1-duty)*per-20p} {per})
rxap xdp xap {10k*res_scale}
rxan xdn xan {10k*res_scale}
rxbp xdp xbp {10k*res_scale}
rxbn xdn xbn {10k*res_scale}

iref vdd ibd {ib}
Nibd ibd ibd 0 0 nmos_lvt nfin=8 l=42n
Nibm ibias ibd 0 0 nmos_lvt nfin=8 l=42n

vff force_fast_drive 0 {ff*vdd}
rvff force_fast_drive force_fast 1k
vfs force_slow_drive 0 {fs*vdd}
rvfs force_slow_drive force_slow 1k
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

xcp xap xan xbp xbn force_slow force_fast bt1 bt2 bt3 bt4 bt5 trim0 trim1 trim2 trim3 0 ibias vcp vcn vpump 0 charge_pump
Nlp lp vcp ls 0 nmos_lvt nfin=8 l=42n
Nln ln vcn ls 0 nmos_lvt nfin=8 l=42n
rlp vdd lp {5k*res_scale}
rln vdd ln {5k*res_scale}
rls ls 0 {2k*res_scale}
cwp vcp 0 {1f*wire_scale*cap_scale}
cwn vcn 0 {1f*wire_scale*cap_scale}

* probe of the control, loads nothing
bdiff vdiff 0 v=v(vcp)-v(vcn)

.ic v(vcp)={0.35+vd0/2} v(vcn)={0.35-vd0/2} v(xcp.sp)={vdd-sumdrop} v(xcp.sn)={vdd-sumdrop}

.tran 0.5p {tstop}
.meas tran vd_early avg v(vdiff) from={tfirst} to={tfirst+per}
.meas tran vd_late avg v(vdiff) from={tstop-per} to={tstop}
.control
run
let cf = @c.xcp.cfp[capacitance]
echo "result cf_ff $&cf"
.endc
.end
