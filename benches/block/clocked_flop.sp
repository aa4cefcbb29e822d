retime flop setup, hold and clock-to-q at a 3.2 GHz clock
.include ../../analog/retime_flop.sp
.param tck=312.5p
.param edge=18p
.param toff=100p
.param drise=1

vdd vdd 0 {vdd}
vdut vddd 0 {vdd}

* clock, rising edges at 200p + k*tck at the source
vck cks 0 pulse(0 {vdd} {200p-edge/2} {edge} {edge} {tck/2-edge} {tck})
rck cks ck0 500
Npc1 ck1 ck0 vdd vdd pmos_rvt nfin=2 l=21n
Nnc1 ck1 ck0 0 0 nmos_rvt nfin=2 l=21n
Npc2 clk ck1 vdd vdd pmos_lvt nfin=3 l=21n
Nnc2 clk ck1 0 0 nmos_lvt nfin=3 l=21n
cclk clk 0 {1f*wire_scale*cap_scale}

* data, one step at 200p + 2*tck - toff at the source
vd ds 0 pwl(0 {(1-drise)*vdd} {200p+2*tck-toff-edge/2} {(1-drise)*vdd} {200p+2*tck-toff+edge/2} {drise*vdd})
rd ds d0 500
Npd1 d1 d0 vdd vdd pmos_rvt nfin=2 l=21n
Nnd1 d1 d0 0 0 nmos_rvt nfin=2 l=21n
Npd2 d d1 vdd vdd pmos_lvt nfin=3 l=21n
Nnd2 d d1 0 0 nmos_lvt nfin=3 l=21n
cd d 0 {1f*wire_scale*cap_scale}

xdut d clk q vddd 0 retime_flop

* next stage, a synchroniser or select driver input
cq q 0 {1f*wire_scale*cap_scale}
Npl ql q vdd vdd pmos_rvt nfin=4 l=21n
Nnl ql q 0 0 nmos_rvt nfin=4 l=21n
cl ql 0 1f

.options method=trap
.control
setplot const
let tck = 312.5p
let vh = 0.35
let tcq_rise = 0
let tcq_fall = 0
let limit = 0
let lo = 0
let hi = 0
let mid = 0
let iter = 0
let pass_offset = -1
let ok = 0
let negmid = 0
let tslow = 0
let tcq_slow = 0
let droop = 0
let setup_rise = 0
let setup_fall = 0
let hold_rise = 0
let hold_fall = 0

* clock-to-q with the data long settled, each direction
foreach dir 1 0
  alterparam drise = $dir
  alterparam toff = 150p
  reset
  tran 0.5p 1.2n
  let const.vh = v(vdd)[0]/2
  let tc = -1
  let tq = -1
  meas tran tc when v(clk)=$&vh rise=3
  if $dir = 1
    meas tran tq when v(q)=$&vh rise=1
  else
    meas tran tq when v(q)=$&vh fall=1
  end
  if tq < tc
    echo "error: no clock-to-q in direction $dir"
    quit 1
  end
  if $dir = 1
    let const.tcq_rise = tq - tc
  else
    let const.tcq_fall = tq - tc
  end
end

* setup, a data step before the third clock edge, bisected on a 10% push-out of clock-to-q
foreach dir 1 0
  if $dir = 1
    let const.limit = 1.1*tcq_rise
  else
    let const.limit = 1.1*tcq_fall
  end
  let const.lo = -60p
  let const.hi = 150p
  let const.pass_offset = -1
  let const.iter = 0
  while iter < 10
    let const.mid = (lo+hi)/2
    alterparam drise = $dir
    alterparam toff = $&mid
    reset
    tran 0.5p 1.2n
    let tc = -1
    let td = -1
    let tq = -1
    meas tran tc when v(clk)=$&vh rise=3
    meas tran td when v(d)=$&vh cross=1
    if $dir = 1
      meas tran tq when v(q)=$&vh rise=1
    else
      meas tran tq when v(q)=$&vh fall=1
    end
    if tc < 0
      echo "error: clock edge missing"
      quit 1
    end
    if td < 0
      echo "error: data edge missing"
      quit 1
    end
    let const.ok = 0
    if tq > tc
      if tq - tc <= limit
        let const.ok = 1
      end
    end
    if ok = 1
      let const.hi = mid
      let const.pass_offset = tc - td
    else
      let const.lo = mid
    end
    let const.iter = iter + 1
  end
  if pass_offset = -1
    echo "error: setup search found no passing offset"
    quit 1
  end
  if $dir = 1
    let const.setup_rise = pass_offset
  else
    let const.setup_fall = pass_offset
  end
end

* hold, a data step after the third clock edge, bisected on a 10% disturbance of the held q
foreach dir 1 0
  let const.lo = -100p
  let const.hi = 60p
  let const.pass_offset = -1
  let const.iter = 0
  while iter < 10
    let const.mid = (lo+hi)/2
    alterparam drise = $dir
    let const.negmid = -mid
    alterparam toff = $&negmid
    reset
    tran 0.5p 1.2n
    let tc = -1
    let td = -1
    meas tran tc when v(clk)=$&vh rise=3
    meas tran td when v(d)=$&vh cross=1
    if tc < 0
      echo "error: clock edge missing"
      quit 1
    end
    if td < 0
      echo "error: data edge missing"
      quit 1
    end
    let tend = tc + tck
    let qmin = -1
    let qmax = 2
    meas tran qmin min v(q) from=$&tc to=$&tend
    meas tran qmax max v(q) from=$&tc to=$&tend
    let const.ok = 0
    if $dir = 1
      if qmax < 0.2*vh
        let const.ok = 1
      end
    else
      if qmin > 1.8*vh
        let const.ok = 1
      end
    end
    if ok = 1
      let const.hi = mid
      let const.pass_offset = td - tc
    else
      let const.lo = mid
    end
    let const.iter = iter + 1
  end
  if pass_offset = -1
    echo "error: hold search found no passing offset"
    quit 1
  end
  if $dir = 1
    let const.hold_rise = pass_offset
  else
    let const.hold_fall = pass_offset
  end
end

* selects at an 800 MHz clock, data half a cycle ahead, q held for the whole cycle
let const.tck = 1.25n
let const.tslow = 200p + 3.6*1.25n
let const.tcq_slow = 0
let const.droop = 0
foreach dir 1 0
  alterparam tck = 1.25n
  alterparam drise = $dir
  alterparam toff = 625p
  reset
  tran 0.5p $&tslow
  let tc = -1
  let tq = -1
  meas tran tc when v(clk)=$&vh rise=3
  if $dir = 1
    meas tran tq when v(q)=$&vh rise=1
  else
    meas tran tq when v(q)=$&vh fall=1
  end
  if tc < 0 | tq < tc
    echo "error: no clock-to-q at 800 MHz in direction $dir"
    quit 1
  end
  let settled = tq + 50p
  let tend = tc + tck
  let qmin = -1
  let qmax = 2
  meas tran qmin min v(q) from=$&settled to=$&tend
  meas tran qmax max v(q) from=$&settled to=$&tend
  if tq - tc > tcq_slow
    let const.tcq_slow = tq - tc
  end
  if $dir = 1
    if vh*2 - qmin > droop
      let const.droop = vh*2 - qmin
    end
  else
    if qmax > droop
      let const.droop = qmax
    end
  end
end

let clk_to_q_rise_ps = tcq_rise*1e12
let clk_to_q_fall_ps = tcq_fall*1e12
let setup_rise_ps = setup_rise*1e12
let setup_fall_ps = setup_fall*1e12
let hold_rise_ps = hold_rise*1e12
let hold_fall_ps = hold_fall*1e12
let clk_to_q_ps = max(clk_to_q_rise_ps, clk_to_q_fall_ps)
let setup_ps = max(setup_rise_ps, setup_fall_ps)
let hold_ps = max(hold_rise_ps, hold_fall_ps)
print clk_to_q_rise_ps clk_to_q_fall_ps setup_rise_ps setup_fall_ps hold_rise_ps hold_fall_ps
let clk_to_q_800m_ps = tcq_slow*1e12
let q_droop_800m_mv = droop*1e3
print clk_to_q_ps setup_ps hold_ps clk_to_q_800m_ps q_droop_800m_mv
echo "clocked bench done"
.endc
.end
