pump: detectors and charge pump driven by line-like taps
.include header.spice
.include ../../analog/xor_detector.sp
.include ../../analog/charge_pump.sp
.param per=312.5p off=0 vd0=0 sumlevel=0.73 ib=90u tapr=1.9k tapc=4f cfirst=8 clast=20
.param ff=0 fs=0 b1=0 b2=0 b3=0 b4=0 b5=0 t0=0 t1=0 t2=0 t3=1 t4=0
.options method=trap

* line-like tap: two cml stages behind a cmos driver
.subckt pump_tap clock outp outn vdd vss
rin clock gate {300*res_scale}
Npi gateb gate vdd vdd pmos_lvt nfin=4 l=21n
Nni gateb gate vss vss nmos_lvt nfin=4 l=21n
rbias vdd vbias {8k*res_scale}
Nbias vbias vbias vss vss nmos_lvt nfin=2 l=42n
N1p m1n gate tail1 vss nmos_lvt nfin=8 l=21n
N1n m1p gateb tail1 vss nmos_lvt nfin=8 l=21n
Nt1 tail1 vbias vss vss nmos_lvt nfin=16 l=42n
r1p vdd m1p {tapr*res_scale}
r1n vdd m1n {tapr*res_scale}
c1p m1p vss {tapc*cap_scale}
c1n m1n vss {tapc*cap_scale}
N2p outn m1p tail2 vss nmos_lvt nfin=8 l=21n
N2n outp m1n tail2 vss nmos_lvt nfin=8 l=21n
Nt2 tail2 vbias vss vss nmos_lvt nfin=16 l=42n
r2p vdd outp {tapr*res_scale}
r2n vdd outn {tapr*res_scale}
c2p outp vss {tapc*cap_scale}
c2n outn vss {tapc*cap_scale}
.ends pump_tap

vsup vdd 0 {vdd}
vxor vxor 0 {vdd}
vpump vpump 0 {vdd}
vkper kper 0 {per*1e9}
vkfirst kfirst 0 {cfirst}
vklast klast 0 {clast}

* taps 0, 4 and 8, a quarter period apart plus the offset
v0 c0 0 pulse(0 {vdd} 0 18p 18p {per/2-18p} {per})
v4 c4 0 pulse(0 {vdd} {per/4+off} 18p 18p {per/2-18p} {per})
v8 c8 0 pulse(0 {vdd} {per/2+2*off} 18p 18p {per/2-18p} {per})
x0 c0 tap0p tap0n vdd 0 pump_tap
x4 c4 tap4p tap4n vdd 0 pump_tap
x8 c8 tap8p tap8n vdd 0 pump_tap

* detectors; b sees tap8 inverted and returns its output inverted, so both run in the same phase and their own offsets cancel in the pump
xda tap0p tap0n tap4p tap4n xap xan vxor 0 xor_detector
xdb tap4p tap4n tap8n tap8p xbn xbp vxor 0 xor_detector
xdd tap8p tap8n tap0p tap0n dummyp dummyn vdd 0 xor_detector

* tail copy as bias_vi sinks it
iref vdd ibd {ib}
Nibd ibd ibd 0 0 nmos_lvt nfin=8 l=42n
Nibm ibias ibd 0 0 nmos_lvt nfin=8 l=42n

* controls through the output resistance of a logic gate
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

* preset: the summing nodes need a preset too, or the operating point leaves them apart
.ic v(vcp)={0.35+vd0/2} v(vcn)={0.35-vd0/2} v(xcp.sp)={sumlevel*vdd} v(xcp.sn)={sumlevel*vdd}

.tran 1p {clast*per} 0 1p
.control
run
let period = v(kper)[0]*1e-9
let supply = v(vdd)[0]
let first = v(kfirst)[0]
let last = v(klast)[0]
let t8 = first*period
let t9 = (first+1)*period
let t19 = (last-1)*period
let t20 = last*period
set t8 = "$&t8"
set t9 = "$&t9"
set t19 = "$&t19"
set t20 = "$&t20"
let vd = v(vcp)-v(vcn)
meas tran vstart avg vd from=$t8 to=$t9
meas tran vend avg vd from=$t19 to=$t20
meas tran spa avg v(xcp.sp) from=$t8 to=$t20
meas tran sna avg v(xcp.sn) from=$t8 to=$t20
meas tran vcpa avg v(vcp) from=$t8 to=$t20
meas tran vcna avg v(vcn) from=$t8 to=$t20
meas tran ipump avg i(vpump) from=$t8 to=$t20
meas tran ixor avg i(vxor) from=$t8 to=$t20
meas tran tapmax max v(tap4p) from=$t8 to=$t20
meas tran tapmin min v(tap4p) from=$t8 to=$t20
let lo = tapmin+0.1*(tapmax-tapmin)
let hi = tapmin+0.9*(tapmax-tapmin)
set lo = "$&lo"
set hi = "$&hi"
meas tran tapedge trig v(tap4p) val=$lo rise=2 targ v(tap4p) val=$hi rise=2
let rate = (vend-vstart)/((last-first-1)*period)*1e-9
let pump_uw = -ipump*supply*1e6
let xor_uw = -ixor*supply*0.5e6
let edge_ps = tapedge*1e12
let tlast = time[length(time)-1]/period
echo "result rate_v_per_ns $&rate"
echo "result vd_start_v $&vstart"
echo "result vd_end_v $&vend"
echo "result sum_p_v $&spa"
echo "result sum_n_v $&sna"
echo "result vcp_v $&vcpa"
echo "result vcn_v $&vcna"
echo "result pump_uw $&pump_uw"
echo "result xor_each_uw $&xor_uw"
echo "result tap_high_v $&tapmax"
echo "result tap_low_v $&tapmin"
echo "result tap_edge_ps $&edge_ps"
echo "result end_periods $&tlast"
echo "pump bench done"
.endc
.end
