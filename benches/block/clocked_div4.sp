tspc divide-by-4 from a converter-like clock, from every start state
.include ../../analog/tspc_div4.sp
.param tin=312.5p
.param edge=18p
.param state1=0
.param state2=0

vdd vdd 0 {vdd}
vdut vddd 0 {vdd}

* clock source behind 500 ohm, then a kit inverter chain standing in for cml_to_cmos
vsrc src 0 pulse(0 {vdd} {100p} {edge} {edge} {tin/2-edge} {tin})
rsrc src in0 500
Np1 in1 in0 vdd vdd pmos_rvt nfin=2 l=21n
Nn1 in1 in0 0 0 nmos_rvt nfin=2 l=21n
Np2 in2 in1 vdd vdd pmos_lvt nfin=3 l=21n
Nn2 in2 in1 0 0 nmos_lvt nfin=3 l=21n
Np3 clk in2 vdd vdd pmos_lvt nfin=4 l=21n
Nn3 clk in2 0 0 nmos_lvt nfin=4 l=21n
cw_clk clk 0 {0.15f*wire_scale*cap_scale}

xdut clk out vddd 0 tspc_div4

* logic clock input, a few inverter fins on a short wire
cw_out out 0 {1f*wire_scale*cap_scale}
Npl ol out vdd vdd pmos_rvt nfin=4 l=21n
Nnl ol out 0 0 nmos_rvt nfin=4 l=21n
cl ol 0 1f

* start state of both stages with the clock high, every other node from 0 V
.ic v(in0)=0 v(in1)={vdd} v(in2)=0 v(clk)={vdd}
.ic v(xdut.qb1)={state1*vdd} v(xdut.a1)={state1*vdd} v(xdut.b1)={(1-state1)*vdd} v(xdut.clk2)={(1-state1)*vdd}
.ic v(xdut.qb2)={state2*vdd} v(xdut.a2)={state2*vdd} v(xdut.b2)={(1-state2)*vdd} v(xdut.ob)={(1-state2)*vdd} v(out)={state2*vdd}

.options method=trap
.control
setplot const
let vh = 0.35
let fails = 0
let runs = 0
let count = 0
let fin = 0
let tin = 0
let tstop = 0
let ratio = 0
let duty = 0
let power = 0
let duty_low = 100
let duty_high = 0

foreach f 3.2e9 1.6e9
  foreach s1 0 1
    foreach s2 0 1
      let const.tin = 1/$f
      let const.tstop = 100p + 20*tin
      alterparam tin = $&tin
      alterparam state1 = $s1
      alterparam state2 = $s2
      reset
      tran 0.5p $&tstop uic
      let const.vh = v(vdd)[0]/2
      let t1 = -1
      let t2 = -1
      let t3 = -1
      let tf = -1
      let t0 = -1
      meas tran t0 when v(out)=$&vh rise=1
      meas tran t1 when v(out)=$&vh rise=2
      meas tran t2 when v(out)=$&vh rise=3
      meas tran t3 when v(out)=$&vh rise=4
      meas tran tf when v(out)=$&vh fall=1 td=$&t2
      if t0 < 0 | t1 < t0 | t2 < t1 | t3 < t2 | tf < t2
        echo "error: divider output edges missing at $f, state $s1 $s2"
        quit 1
      end
      let iav = 1
      meas tran iav avg i(vdut) from=$&t2 to=$&t3
      if iav >= 0
        echo "error: no supply current at $f, state $s1 $s2"
        quit 1
      end
      let first = (t2-t1)/tin
      let second = (t3-t2)/tin
      let const.duty = 100*(tf-t2)/(t3-t2)
      let const.power = -iav*v(vdd)[0]
      let counted_edge_ps = t1*1e12
      echo "run: fin $f state $s1 $s2 first counted edge $&counted_edge_ps ps ratio $&first $&second duty $&duty power $&power"
      if abs(first-4) > 0.01 | abs(second-4) > 0.01
        let const.fails = fails + 1
      end
      if duty < duty_low
        let const.duty_low = duty
      end
      if duty > duty_high
        let const.duty_high = duty
      end
      let const.runs = runs + 1
    end
  end
  if $f = 3.2e9
    let power_3g2_uw = power*1e6
    print power_3g2_uw
  else
    let power_1g6_uw = power*1e6
    print power_1g6_uw
  end
end
let division_runs = runs
let division_failures = fails
let duty_low_pct = duty_low
let duty_high_pct = duty_high
print division_runs
print division_failures
print duty_low_pct
print duty_high_pct
echo "clocked bench done"
.endc
.end
