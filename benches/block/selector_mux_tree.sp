selector mux_tree: every select and polarity passes its own tap with its own sign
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
.tran 0.5p 1.75n

.control
set width=200
op
let vs = v(vdd)
set vhigh = "$&vs"
set worst = 0
set failed = 0
set base = 0

* n = 0 units on odd passes the even tree, n = 8 the odd tree
foreach tree 0 1
  foreach i 0 1 2 3 4 5 6 7
    let w = $tree*$vhigh
    alter vw$i dc=$&w
  end
  foreach pol 0 1
    foreach s1 0 1
      foreach s0 0 1
        let level = $s0*$vhigh
        alter vodds0 dc=$&level
        alter vevens0 dc=$&level
        let level = $s1*$vhigh
        alter vodds1 dc=$&level
        alter vevens1 dc=$&level
        let level = $pol*$vhigh
        alter voddpol dc=$&level
        alter vevenpol dc=$&level
        tran 0.5p 1.75n
        let mid = v(vdd)[0]/2
        let ref = v(tap0p)-v(tap0n)
        let tref = -1
        let tout = -1
        let tfall = -1
        meas tran tref when ref=0 rise=4
        meas tran tout when v(strobep)=$&mid rise=4
        meas tran tfall when ref=0 fall=4
        let skew = (tfall-tref)*1e12-312.5/2
        if $tree = 0
          echo "result tap0 half period error_ps $&skew"
        end
        if tref < 0 or tout < 0 or tfall < 0
          echo "result measure_failed tree $tree s1 $s1 s0 $s0 pol $pol"
          set failed = 1
        end
        let d = (tout-tref)*1e12
        if d < 0
          let d = d+312.5
        end
        if $tree = 0
          if $pol = 0
            if $s1 = 0
              if $s0 = 0
                set base = "$&d"
              end
            end
          end
        end
        let phase = 2*(2*$s1+$s0)+$tree+8*$pol
        let miss = d - $base - phase*312.5/16
        let miss = miss-312.5*floor(miss/312.5+0.5)
        let size = abs(miss)
        echo "result tree $tree s1 $s1 s0 $s0 pol $pol phase $&phase delay_ps $&d error_ps $&miss"
        if size > $worst
          set worst = "$&size"
        end
      end
    end
  end
end
if $failed = 1
  echo "result failed"
  quit 1
end
echo "result worst_error_ps $worst"
.endc
.end
