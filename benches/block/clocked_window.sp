phase window edges at a 3.2 GHz clock
.include ../../analog/window_delay.sp
.include ../../analog/retime_flop.sp
.include ../../analog/phase_window.sp
.param tck=312.5p
.param edge=18p
.param offset=0

vdd vdd 0 {vdd}
vdut vddd 0 {vdd}

* tap0 converter stand-in, complementary sources behind 500 ohm and kit inverter chains
vrefb refbs 0 pulse(0 {vdd} {300p-edge/2} {edge} {edge} {tck/2-edge} {tck})
rrefb refbs refb0 500
Np1 refb1 refb0 vdd vdd pmos_rvt nfin=2 l=21n
Nn1 refb1 refb0 0 0 nmos_rvt nfin=2 l=21n
Np2 refb refb1 vdd vdd pmos_lvt nfin=4 l=21n
Nn2 refb refb1 0 0 nmos_lvt nfin=4 l=21n
vref refs 0 pulse({vdd} 0 {300p-edge/2} {edge} {edge} {tck/2-edge} {tck})
rref refs ref0 500
Np3 ref1 ref0 vdd vdd pmos_rvt nfin=2 l=21n
Nn3 ref1 ref0 0 0 nmos_rvt nfin=2 l=21n
Np4 ref ref1 vdd vdd pmos_lvt nfin=4 l=21n
Nn4 ref ref1 0 0 nmos_lvt nfin=4 l=21n

* tap8 converter stand-in, the end edge moved by offset from its lock position
vend ends 0 pulse(0 {vdd} {300p-edge/2+offset} {edge} {edge} {tck/2-edge} {tck})
rend ends end0 500
Np5 end1 end0 vdd vdd pmos_rvt nfin=2 l=21n
Nn5 end1 end0 0 0 nmos_rvt nfin=2 l=21n
Np6 end end1 vdd vdd pmos_lvt nfin=4 l=21n
Nn6 end end1 0 0 nmos_lvt nfin=4 l=21n

cw_ref ref 0 {0.15f*wire_scale*cap_scale}
cw_refb refb 0 {0.15f*wire_scale*cap_scale}
cw_end end 0 {0.15f*wire_scale*cap_scale}

xdut ref refb end early late vddd 0 phase_window

* synchroniser inputs of the logic
cw_early early 0 {0.15f*wire_scale*cap_scale}
cw_late late 0 {0.15f*wire_scale*cap_scale}
Npe earlyb early vdd vdd pmos_rvt nfin=2 l=21n
Nne earlyb early 0 0 nmos_rvt nfin=2 l=21n
Npl lateb late vdd vdd pmos_rvt nfin=2 l=21n
Nnl lateb late 0 0 nmos_rvt nfin=2 l=21n

.options method=trap
.control
setplot const
let tck = 312.5p
let vh = 0.35
let lo = 0
let hi = 0
let mid = 0
let edge_early = 0
let edge_late = 0
let early_out = 0
let late_out = 0
let offset_ps = 0
let tstop = 300p + 3.5*tck + 30p
let tread = tstop - 5p
let sweep = vector(13)
compose sweep values (-20p) (-15p) (-10p) (-7p) (-5p) (-3p) 0 3p 5p 7p 10p 15p 20p
let count = 0

* sweep, then bisect each edge
let points = length(sweep)
let total = points + 20
while count < total
  if count < points
    let const.mid = sweep[count]
  else
    if count = points
      let const.lo = -20p
      let const.hi = 20p
    end
    if count = points + 10
      let const.lo = -20p
      let const.hi = 20p
    end
    let const.mid = (lo+hi)/2
  end
  alterparam offset = $&mid
  reset
  tran 0.5p $&tstop
  let const.vh = v(vdd)[0]/2
  let tr = -1
  let te = -1
  meas tran tr when v(refb)=$&vh rise=3
  meas tran te when v(end)=$&vh rise=3
  if tr < 0 | te < 0
    echo "error: ref or end edge missing"
    quit 1
  end
  let qe = -1
  let ql = -1
  meas tran qe find v(early) at=$&tread
  meas tran ql find v(late) at=$&tread
  if qe < -0.5 | ql < -0.5
    echo "error: early or late missing"
    quit 1
  end
  let const.offset_ps = (te-tr)*1e12
  let const.early_out = 0
  let const.late_out = 0
  if qe > vh
    let const.early_out = 1
  end
  if ql > vh
    let const.late_out = 1
  end
  if count < points
    echo "sweep: offset $&offset_ps ps early $&early_out late $&late_out"
  else
    if count < points + 10
      if early_out = 1
        let const.lo = mid
        let const.edge_early = offset_ps
      else
        let const.hi = mid
      end
    else
      if late_out = 1
        let const.hi = mid
        let const.edge_late = offset_ps
      else
        let const.lo = mid
      end
    end
  end
  let const.count = count + 1
end
let window_early_ps = edge_early
let window_late_ps = edge_late
let window_width_ps = edge_late - edge_early
let window_centre_ps = (edge_late + edge_early)/2
print window_early_ps window_late_ps window_width_ps window_centre_ps
echo "clocked bench done"
.endc
.end
