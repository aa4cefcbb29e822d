selector cml_to_cmos: duty cycle, delay and power at 3.2 ghz
.include header.spice
.include ../../analog/cml_to_cmos.sp
.include selector_source.sp
.param period=312.5p edge=18p
.param source_load=1.9k source_cap=3f
.options method=trap

vsupply vdd 0 {vdd}
vdut vdut 0 {vdd}
vclock clock 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vclockb clockb 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
xsource clock clockb inp inn vdd 0 selector_source

xdut inp inn out outb vdut 0 cml_to_cmos

* tspc-like loads
Nploadp outl out vdd vdd pmos_rvt nfin=2 l=21n
Nloadp outl out 0 0 nmos_rvt nfin=2 l=21n
Nploadn outbl outb vdd vdd pmos_rvt nfin=2 l=21n
Nloadn outbl outb 0 0 nmos_rvt nfin=2 l=21n
cloadp outl 0 {0.3f*cap_scale}
cloadn outbl 0 {0.3f*cap_scale}

.tran 0.5p {24*period}
.control
run
let vd = v(inp)-v(inn)
meas tran vsup avg v(vdd) from=5n to=7n
let mid = vsup/2
let lo = 0.1*vsup
let hi = 0.9*vsup
meas tran inhigh max v(inp) from=5n to=7n
meas tran inlow min v(inp) from=5n to=7n
let inlo = inhigh-0.9*(inhigh-inlow)
let inhi = inhigh-0.1*(inhigh-inlow)
let edge_in = -1
meas tran edge_in trig v(inp) val=$&inlo rise=10 targ v(inp) val=$&inhi rise=10
let edge_out = -1
meas tran edge_out trig v(out) val=$&lo rise=10 targ v(out) val=$&hi rise=10
let rise1 = -1
meas tran rise1 when v(out)=$&mid rise=10
let fall1 = -1
meas tran fall1 when v(out)=$&mid fall=10
let rise2 = -1
meas tran rise2 when v(out)=$&mid rise=11
let inrise = -1
meas tran inrise when vd=0 rise=10
let infall = -1
meas tran infall when vd=0 fall=10
let inrise2 = -1
meas tran inrise2 when vd=0 rise=11
meas tran idut avg vdut#branch from=3.125n to=6.25n
if edge_in < 0 or edge_out < 0 or rise1 < 0 or fall1 < 0 or rise2 < 0 or inrise < 0 or infall < 0 or inrise2 < 0
  echo "result measure_failed edge_in edge_out rise1 fall1 rise2 inrise infall inrise2"
  quit 1
end
let pw = fall1-rise1
if fall1 < rise1
  let pw = fall1-rise1+rise2-rise1
end
let duty = 100*pw/(rise2-rise1)
let inpw = infall-inrise
if infall < inrise
  let inpw = infall-inrise+inrise2-inrise
end
let induty = 100*inpw/(inrise2-inrise)
let tend = time[length(time)-1]*1e9
let delay = (rise1-inrise)*1e12
let power = -idut*vsup*1e3
let inswing = inhigh-inlow
let edgein = edge_in*1e12
let edgeout = edge_out*1e12
echo "result duty_pct $&duty delay_ps $&delay power_mw $&power"
echo "result input_high $&inhigh input_swing $&inswing input_edge_ps $&edgein output_edge_ps $&edgeout input_duty_pct $&induty end_ns $&tend"
.endc
.end
