selector interpolator: delay against the units on the odd input, two trees at 3.2 ghz
.include header.spice
.include ../../analog/mux2.sp
.include ../../analog/mux_tree.sp
.include ../../analog/edge_shaper.sp
.include ../../analog/interpolator.sp
.include ../../analog/cml_to_cmos.sp
.include selector_source.sp
.include selector_chain.sp
* the off legs of fully switched pairs are left at leakage level, and without a shunt the operating point
* failed for one of the sixteen tree settings
.options method=trap rshunt=1e12
.tran 0.5p 2.5n

.control
set width=200
op
let vs = v(vdd)
set vhigh = "$&vs"
set failed = 0

* even tree on tap0, odd tree on tap1, n units on odd
foreach n 0 1 2 3 4 5 6 7 8
  foreach i 0 1 2 3 4 5 6 7
    if $i < $n
      alter vw$i dc=$vhigh
    else
      alter vw$i dc=0
    end
  end
  tran 0.5p 2.5n
  let mid = v(vdd)[0]/2
  let ref = v(tap0p)-v(tap0n)
  let tref = -1
  let tout = -1
  meas tran tref when ref=0 rise=5
  meas tran tout when v(strobep)=$&mid rise=5
  if tref < 0 or tout < 0
    echo "result measure_failed units $n"
    set failed = 1
  end
  let d = (tout-tref)*1e12
  if d < 0
    let d = d+312.5
  end
  set delay$n = "$&d"
  echo "result units $n delay_ps $&d"
  if $n = 0
    meas tran vsupavg avg v(vdd) from=0.9375n to=2.1875n
    meas tran iodd avg vddodd#branch from=0.9375n to=2.1875n
    meas tran ieven avg vddeven#branch from=0.9375n to=2.1875n
    meas tran iinterp avg vddinterp#branch from=0.9375n to=2.1875n
    meas tran ibuffer avg vddbuffer#branch from=0.9375n to=2.1875n
    let ptree = -iodd*vsupavg*1e3
    let ptrees = -(iodd+ieven)*vsupavg*1e3
    let pinterp = -iinterp*vsupavg*1e3
    let pbuffer = -ibuffer*vsupavg*1e3
    echo "result power_mw tree $&ptree both_trees $&ptrees interpolator $&pinterp buffer $&pbuffer"
    meas tran ohigh max v(oddp) from=1.5n to=2.4n
    meas tran olow min v(oddp) from=1.5n to=2.4n
    let lo = olow+0.1*(ohigh-olow)
    let hi = olow+0.9*(ohigh-olow)
    meas tran oedge trig v(oddp) val=$&lo rise=4 targ v(oddp) val=$&hi rise=4
    meas tran ehigh max v(evenp) from=1.5n to=2.4n
    meas tran elow min v(evenp) from=1.5n to=2.4n
    let lo = elow+0.1*(ehigh-elow)
    let hi = elow+0.9*(ehigh-elow)
    meas tran eedge trig v(evenp) val=$&lo rise=4 targ v(evenp) val=$&hi rise=4
    meas tran mhigh max v(mixp) from=1.5n to=2.4n
    meas tran mlow min v(mixp) from=1.5n to=2.4n
    let oswing = ohigh-olow
    let mswing = mhigh-mlow
    let oedge = oedge*1e12
    let eedge = eedge*1e12
    let tnext = -1
    let tfall = -1
    meas tran tfall when v(strobep)=$&mid fall=5
    meas tran tnext when v(strobep)=$&mid rise=6
    let high = tfall-tout
    if high < 0
      let high = high+tnext-tout
    end
    let duty = 100*high/(tnext-tout)
    if tfall < 0 or tnext < 0
      echo "result measure_failed strobe duty"
      set failed = 1
    end
    echo "result strobe_duty_pct $&duty"
    echo "result tree_edge_ps odd $&oedge even $&eedge tree_swing $&oswing tree_high $&ohigh interp_swing $&mswing interp_high $&mhigh"
  end
end

if $failed = 1
  echo "result failed"
  quit 1
end

* steps against t/128
let lsb = 312.5/128
let delays = vector(9)
let delays[0] = $delay0
let delays[1] = $delay1
let delays[2] = $delay2
let delays[3] = $delay3
let delays[4] = $delay4
let delays[5] = $delay5
let delays[6] = $delay6
let delays[7] = $delay7
let delays[8] = $delay8
let worst = 0
foreach k 1 2 3 4 5 6 7 8
  let step = delays[$k]-delays[$k - 1]
  let dnl = step/lsb-1
  echo "result step $k step_ps $&step dnl_lsb $&dnl"
  if abs(dnl) > worst
    let worst = abs(dnl)
  end
end
let span = (delays[8]-delays[0])/lsb
echo "result worst_dnl_lsb $&worst span_lsb $&span"
.endc
.end
