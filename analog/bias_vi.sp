.subckt bias_vi vcp vcn vbn vbp ibias vdd vss

* reference current, the gate voltage of Nr1 over rref
* every current below is sixteen times its first size, as the cells are, so that vbn and vbp keep their time
* constants under the cells' sixteen-fold gates. The pump copy and the start-up keep their first size.
* Nr1 runs near the gate voltage at which slvt current hardly moves with temperature. Every current and the swing
* below are copies of this one, so a cell's delay, its swing over its tail current, follows the resistors, not vdd.
Nr1 follow ref vss vss nmos_slvt nfin=16 l=42n $ 160 ua at about 0.37 v, near its zero-temperature-coefficient point
rref ref vss {2.25k*res_scale} $ sets the reference, 160 ua
Nr2 mirror follow ref vss nmos_slvt nfin=768 l=42n $ follower deep in weak inversion, so follow leaves Npr1 room to saturate
Npr2 mirror mirror vdd vdd pmos_slvt nfin=256 l=84n $ mirror diode, long for output resistance
Npr1 follow mirror vdd vdd pmos_slvt nfin=256 l=84n $ returns the reference into Nr1

* start-up
rstart vdd start {1meg*res_scale} $ trickle only, under 1 ua
Nstart start ref vss vss nmos_slvt nfin=2 l=42n $ holds start low once ref is up
Nkick mirror start vss vss nmos_lvt nfin=16 l=21n $ pulls the larger mirror on while the reference is off

* swing reference, vdd less a copy of the reference over rsw
Npsw sink mirror vdd vdd pmos_slvt nfin=256 l=84n $ 1:1 copy
Nsink sink sink vss vss nmos_slvt nfin=128 l=84n $ diode for every sink, weak inversion for headroom
Nsw vlo sink vss vss nmos_slvt nfin=128 l=84n $ 1:1 sink
rsw vdd vlo {1.75k*res_scale} $ low level about 0.31 v below vdd

* steering pair with a sink on each source and the degeneration between them
Nsp sp sink vss vss nmos_slvt nfin=128 l=84n $ half the steered current, saturated down to 0.1 v
Nsn sn sink vss vss nmos_slvt nfin=128 l=84n $ matches Nsp
Nvp steer vcp sp vss nmos_slvt nfin=384 l=42n $ weak inversion, low gate voltage and gm set by its current
Nvn dump vcn sn vss nmos_slvt nfin=384 l=42n $ matches Nvp
rdeg sp sn {937.5*res_scale} $ degeneration, steering completes near +-0.3 v
Npsteer steer steer vdd vdd pmos_slvt nfin=192 l=84n $ diode for the vcp side
Npdump dump dump vdd vdd pmos_slvt nfin=192 l=84n $ dummy load, keeps the two drains alike

* master current, a fixed part for the slow end of every band and the steered part on top
Npfix vbn mirror vdd vdd pmos_slvt nfin=576 l=84n $ 2.25 copies of the reference
Npstr vbn steer vdd vdd pmos_slvt nfin=480 l=84n $ 2.5 copies of the steered current, tail range about 3:1
Nmaster vbn vdd mtail vss nmos_slvt nfin=80 l=21n $ half an input device, holds mtail at a cell's tail node level
Nbn mtail vbn vss vss nmos_slvt nfin=128 l=42n $ half a cell tail, diode through Nmaster

* pump copy
Nibc ibias vdd itail vss nmos_slvt nfin=10 l=21n $ a first-size input device, so the copy sees a cell's tail node too
Nib itail vbn vss vss nmos_slvt nfin=16 l=42n $ a sixteenth of a cell tail, the current that the pump was sized for

* replica half cell
Nrt rt vbn vss vss nmos_slvt nfin=128 l=42n $ half of a cell tail
Nri rep vdd rt vss nmos_slvt nfin=80 l=21n $ on side of the pair at half size
Nrd rep rep vdd vdd pmos_slvt nfin=32 l=21n $ load diode at half size
Nrb rep vbp vdd vdd pmos_slvt nfin=96 l=21n $ biased load at half size

* replica amplifier
Na1 amid rep asrc vss nmos_slvt nfin=64 l=42n $ vbp follows the replica level
Na2 vbp vlo asrc vss nmos_slvt nfin=64 l=42n $ against the low-level reference
Nap1 amid amid vdd vdd pmos_slvt nfin=64 l=42n $ mirror load
Nap2 vbp amid vdd vdd pmos_slvt nfin=64 l=42n $ mirror load
ramp asrc vss {250*res_scale} $ amplifier tail, vbp settles within 0.6 ns of a full control step

* bias filters
cbn vbn vss {320f*cap_scale} $ holds vbn against tail kickback
cbp vbp vss {32f*cap_scale} $ small, the amplifier output is the dominant pole

* wire loads
cw_ref ref vss {0.15f*wire_scale*cap_scale}
cw_follow follow vss {0.15f*wire_scale*cap_scale}
cw_mirror mirror vss {0.15f*wire_scale*cap_scale}
cw_start start vss {0.15f*wire_scale*cap_scale}
cw_sink sink vss {0.15f*wire_scale*cap_scale}
cw_vlo vlo vss {0.15f*wire_scale*cap_scale}
cw_sp sp vss {0.15f*wire_scale*cap_scale}
cw_sn sn vss {0.15f*wire_scale*cap_scale}
cw_steer steer vss {0.15f*wire_scale*cap_scale}
cw_dump dump vss {0.15f*wire_scale*cap_scale}
cw_mtail mtail vss {0.15f*wire_scale*cap_scale}
cw_itail itail vss {0.15f*wire_scale*cap_scale}
cw_rt rt vss {0.15f*wire_scale*cap_scale}
cw_rep rep vss {0.15f*wire_scale*cap_scale}
cw_amid amid vss {0.15f*wire_scale*cap_scale}
cw_asrc asrc vss {0.15f*wire_scale*cap_scale}

.ends bias_vi
