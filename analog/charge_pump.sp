.subckt charge_pump xap xan xbp xbn force_slow force_fast bt1 bt2 bt3 bt4 bt5 trim0 trim1 trim2 trim3 trim4 ibias vcp vcn vdd vss

* tail copy in, scaled by band
Npsd sd vss vdd vdd pmos_lvt nfin=100 l=21n $ always on, matches the band switches
Npd ibias ibias sd vdd pmos_lvt nfin=100 l=42n $ takes the tail copy at low vsg
Nps0 s0 vss vdd vdd pmos_lvt nfin=22 l=21n $ always on
Npb0 i1 ibias s0 vdd pmos_lvt nfin=22 l=42n $ band 5 share, 0.22
Nps1 s1 bt1 vdd vdd pmos_lvt nfin=26 l=21n $ off from band 1
Npb1 i1 ibias s1 vdd pmos_lvt nfin=26 l=42n $ 1.00 - 0.74
Nps2 s2 bt2 vdd vdd pmos_lvt nfin=19 l=21n $ off from band 2
Npb2 i1 ibias s2 vdd pmos_lvt nfin=19 l=42n $ 0.74 - 0.55
Nps3 s3 bt3 vdd vdd pmos_lvt nfin=14 l=21n $ off from band 3
Npb3 i1 ibias s3 vdd pmos_lvt nfin=14 l=42n $ 0.55 - 0.41
Nps4 s4 bt4 vdd vdd pmos_lvt nfin=11 l=21n $ off from band 4
Npb4 i1 ibias s4 vdd pmos_lvt nfin=11 l=42n $ 0.41 - 0.30
Nps5 s5 bt5 vdd vdd pmos_lvt nfin=8 l=21n $ off from band 5
Npb5 i1 ibias s5 vdd pmos_lvt nfin=8 l=42n $ 0.30 - 0.22

* pump current, Icp = i1 (8 + trim) / 64, two fins a unit
Nnsd i1 vdd nd vss nmos_rvt nfin=128 l=21n $ always on, matches the trim switches; rvt, because lvt switches leak 20% of the smallest Icp at 125 c
Nnd nd i1 vss vss nmos_lvt nfin=128 l=42n $ 64 units

* tail of pair a
Nas0 ta vdd ma0 vss nmos_rvt nfin=16 l=21n $ always on
Nam0 ma0 i1 vss vss nmos_lvt nfin=16 l=42n $ 8 units
Nas1 ta trim0 ma1 vss nmos_rvt nfin=2 l=21n $ trim0
Nam1 ma1 i1 vss vss nmos_lvt nfin=2 l=42n $ 1 unit
Nas2 ta trim1 ma2 vss nmos_rvt nfin=4 l=21n $ trim1
Nam2 ma2 i1 vss vss nmos_lvt nfin=4 l=42n $ 2 units
Nas3 ta trim2 ma3 vss nmos_rvt nfin=8 l=21n $ trim2
Nam3 ma3 i1 vss vss nmos_lvt nfin=8 l=42n $ 4 units
Nas4 ta trim3 ma4 vss nmos_rvt nfin=16 l=21n $ trim3
Nam4 ma4 i1 vss vss nmos_lvt nfin=16 l=42n $ 8 units
Nas5 ta trim4 ma5 vss nmos_rvt nfin=32 l=21n $ trim4
Nam5 ma5 i1 vss vss nmos_lvt nfin=32 l=42n $ 16 units

* tail of pair b
Nbs0 tb vdd mb0 vss nmos_rvt nfin=16 l=21n $ always on
Nbm0 mb0 i1 vss vss nmos_lvt nfin=16 l=42n $ 8 units
Nbs1 tb trim0 mb1 vss nmos_rvt nfin=2 l=21n $ trim0
Nbm1 mb1 i1 vss vss nmos_lvt nfin=2 l=42n $ 1 unit
Nbs2 tb trim1 mb2 vss nmos_rvt nfin=4 l=21n $ trim1
Nbm2 mb2 i1 vss vss nmos_lvt nfin=4 l=42n $ 2 units
Nbs3 tb trim2 mb3 vss nmos_rvt nfin=8 l=21n $ trim2
Nbm3 mb3 i1 vss vss nmos_lvt nfin=8 l=42n $ 4 units
Nbs4 tb trim3 mb4 vss nmos_rvt nfin=16 l=21n $ trim3
Nbm4 mb4 i1 vss vss nmos_lvt nfin=16 l=42n $ 8 units
Nbs5 tb trim4 mb5 vss nmos_rvt nfin=32 l=21n $ trim4
Nbm5 mb5 i1 vss vss nmos_lvt nfin=32 l=42n $ 16 units

* tail of the common-mode amplifier, Icp / 2, so the amplifier balances at every band, trim and ibias
Ncs0 tc vdd mc0 vss nmos_rvt nfin=8 l=21n $ always on
Ncm0 mc0 i1 vss vss nmos_lvt nfin=8 l=42n $ 4 units
Ncs1 tc trim0 mc1 vss nmos_rvt nfin=1 l=21n $ trim0
Ncm1 mc1 i1 vss vss nmos_lvt nfin=1 l=42n $ half unit
Ncs2 tc trim1 mc2 vss nmos_rvt nfin=2 l=21n $ trim1
Ncm2 mc2 i1 vss vss nmos_lvt nfin=2 l=42n $ 1 unit
Ncs3 tc trim2 mc3 vss nmos_rvt nfin=4 l=21n $ trim2
Ncm3 mc3 i1 vss vss nmos_lvt nfin=4 l=42n $ 2 units
Ncs4 tc trim3 mc4 vss nmos_rvt nfin=8 l=21n $ trim3
Ncm4 mc4 i1 vss vss nmos_lvt nfin=8 l=42n $ 4 units
Ncs5 tc trim4 mc5 vss nmos_rvt nfin=16 l=21n $ trim4
Ncm5 mc5 i1 vss vss nmos_lvt nfin=16 l=42n $ 8 units

* force decode
Npfi ffb force_fast vdd vdd pmos_rvt nfin=1 l=21n $ logic
Nnfi ffb force_fast vss vss nmos_rvt nfin=1 l=21n $ logic
Npsi fsb force_slow vdd vdd pmos_rvt nfin=1 l=21n $ logic
Nnsi fsb force_slow vss vss nmos_rvt nfin=1 l=21n $ logic
Npe1 e1 force_slow vdd vdd pmos_rvt nfin=2 l=21n $ nor: run
Npe2 run force_fast e1 vdd pmos_rvt nfin=2 l=21n $ nor: run
Nne1 run force_slow vss vss nmos_rvt nfin=1 l=21n $ nor: run
Nne2 run force_fast vss vss nmos_rvt nfin=1 l=21n $ nor: run
Npf1 f1 force_slow vdd vdd pmos_rvt nfin=2 l=21n $ nor: fast only
Npf2 fast ffb f1 vdd pmos_rvt nfin=2 l=21n $ nor: fast only
Nnf1 fast force_slow vss vss nmos_rvt nfin=1 l=21n $ nor: fast only
Nnf2 fast ffb vss vss nmos_rvt nfin=1 l=21n $ nor: fast only
Npl1 l1 force_fast vdd vdd pmos_rvt nfin=2 l=21n $ nor: slow only
Npl2 slow fsb l1 vdd pmos_rvt nfin=2 l=21n $ nor: slow only
Nnl1 slow force_fast vss vss nmos_rvt nfin=1 l=21n $ nor: slow only
Nnl2 slow fsb vss vss nmos_rvt nfin=1 l=21n $ nor: slow only
Nph1 holdb force_slow vdd vdd pmos_rvt nfin=1 l=21n $ nand: hold
Nph2 holdb force_fast vdd vdd pmos_rvt nfin=1 l=21n $ nand: hold
Nnh1 holdb force_slow h1 vss nmos_rvt nfin=2 l=21n $ nand: hold
Nnh2 h1 force_fast vss vss nmos_rvt nfin=2 l=21n $ nand: hold
Nphi hold holdb vdd vdd pmos_rvt nfin=1 l=21n $ logic
Nnhi hold holdb vss vss nmos_rvt nfin=1 l=21n $ logic

* tail routing: steering pair, or straight into one summing node
Nar ta run csa vss nmos_lvt nfin=16 l=21n $ 20 mv at 115 ua, trim 31 at the largest ibias
Naf ta fast sp vss nmos_lvt nfin=16 l=21n $ force fast
Nal ta slow sn vss nmos_lvt nfin=16 l=21n $ force slow
Nbr tb run csb vss nmos_lvt nfin=16 l=21n $ 20 mv at 115 ua, trim 31 at the largest ibias
Nbf tb fast sp vss nmos_lvt nfin=16 l=21n $ force fast
Nbl tb slow sn vss nmos_lvt nfin=16 l=21n $ force slow

* steering pairs into the summing nodes
Nsap sp xap csa vss nmos_lvt nfin=48 l=42n $ 1 mv sigma; leaves the tail 0.2 v at 115 ua
Nsan sn xan csa vss nmos_lvt nfin=48 l=42n $ matches Nsap
Nsbp sp xbp csb vss nmos_lvt nfin=48 l=42n $ matches Nsap
Nsbn sn xbn csb vss nmos_lvt nfin=48 l=42n $ matches Nsap

* standing sources, four times the diode, return Icp into each summing node
Npgp gp hold vdd vdd pmos_lvt nfin=64 l=21n $ off in hold
Npgn gn hold vdd vdd pmos_lvt nfin=64 l=21n $ off in hold
rdp gp dp {1k*res_scale} $ 0.1 v at 115 ua leaves the sources in saturation
rdn gn dn {1k*res_scale}
Npsp sp vpg dp vdd pmos_lvt nfin=384 l=84n $ 0.36 mv sigma, long for output resistance; lvt, because slvt leaks more than the smallest Icp at 125 c
Npsn sn vpg dn vdd pmos_lvt nfin=384 l=84n $ matches Npsp
Npgd gd vss vdd vdd pmos_lvt nfin=16 l=21n $ always on, matches Npgp
rdd gd dd {4k*res_scale} $ four times rdp for the quarter current
Npcd vpg vpg dd vdd pmos_lvt nfin=96 l=84n $ diode, a quarter of each source

* common-mode feedback: summing nodes at 0.73 vdd over the whole 80:1 range of Icp
rscp sp vsc {100k*res_scale}
rscn sn vsc {100k*res_scale}
rrt vdd vsr {270k*res_scale}
rrb vsr vss {730k*res_scale}
Ncr vpg vsr tc vss nmos_slvt nfin=8 l=21n $ diode side: a low summing level raises the standing current
Ncs ccs vsc tc vss nmos_slvt nfin=8 l=21n $ matches Ncr
Npcs ccs ccs vdd vdd pmos_lvt nfin=12 l=42n $ holds the drain of Ncs near that of Ncr

* integrator amplifier bias
rbo vdd vbo {15k*res_scale}
Nbo vbo vbo vss vss nmos_lvt nfin=4 l=42n $ diode, 20 ua

* first stage
Nt1 st vbo vss vss nmos_lvt nfin=8 l=42n $ 40 ua, slew of 1.3 v/ns into cc
Ni1 a1 sp st vss nmos_slvt nfin=16 l=42n $ slvt for headroom at the summing level, long for gain
Ni2 a2 sn st vss nmos_slvt nfin=16 l=42n $ matches Ni1
Npa1 a1 vgl vdd vdd pmos_slvt nfin=16 l=42n $ slvt keeps a1 high enough for Ni1 to saturate
Npa2 a2 vgl vdd vdd pmos_slvt nfin=16 l=42n $ matches Npa1
rgl1 a1 vgl {300k*res_scale} $ high, for dc gain
rgl2 a2 vgl {300k*res_scale}

* output stage, common mode set by the sinks
Npo1 vcn a1 vdd vdd pmos_slvt nfin=48 l=42n $ 3x the load, 60 ua; long and wide so vd of 0.35 v keeps the summing nodes within 2 mv at ss
Npo2 vcp a2 vdd vdd pmos_slvt nfin=48 l=42n $ matches Npo1
Nk1 vcn vgk vss vss nmos_lvt nfin=24 l=42n $ vgs near vdd/2 at 60 ua
Nk2 vcp vgk vss vss nmos_lvt nfin=24 l=42n $ matches Nk1
rk1 vcp vgk {300k*res_scale}
rk2 vcn vgk {300k*res_scale}

* compensation
cc1 a1 z1 {30f*cap_scale}
rz1 z1 vcn {2k*res_scale}
cc2 a2 z2 {30f*cap_scale}
rz2 z2 vcp {2k*res_scale}

* integrating capacitors, C of the loop; 250 ff puts ff's lowest count at trim 6 or above
cfp vcp sp {250f*cap_scale}
cfn vcn sn {250f*cap_scale}

* an .ic on vcp and vcn needs one on sp and sn too, at 0.73 vdd, or the start leaves the summing nodes apart

cw_sd sd vss {0.15f*wire_scale*cap_scale}
cw_s0 s0 vss {0.15f*wire_scale*cap_scale}
cw_i1 i1 vss {0.15f*wire_scale*cap_scale}
cw_s1 s1 vss {0.15f*wire_scale*cap_scale}
cw_s2 s2 vss {0.15f*wire_scale*cap_scale}
cw_s3 s3 vss {0.15f*wire_scale*cap_scale}
cw_s4 s4 vss {0.15f*wire_scale*cap_scale}
cw_s5 s5 vss {0.15f*wire_scale*cap_scale}
cw_nd nd vss {0.15f*wire_scale*cap_scale}
cw_ta ta vss {0.15f*wire_scale*cap_scale}
cw_ma0 ma0 vss {0.15f*wire_scale*cap_scale}
cw_ma1 ma1 vss {0.15f*wire_scale*cap_scale}
cw_ma2 ma2 vss {0.15f*wire_scale*cap_scale}
cw_ma3 ma3 vss {0.15f*wire_scale*cap_scale}
cw_ma4 ma4 vss {0.15f*wire_scale*cap_scale}
cw_ma5 ma5 vss {0.15f*wire_scale*cap_scale}
cw_tb tb vss {0.15f*wire_scale*cap_scale}
cw_mb0 mb0 vss {0.15f*wire_scale*cap_scale}
cw_mb1 mb1 vss {0.15f*wire_scale*cap_scale}
cw_mb2 mb2 vss {0.15f*wire_scale*cap_scale}
cw_mb3 mb3 vss {0.15f*wire_scale*cap_scale}
cw_mb4 mb4 vss {0.15f*wire_scale*cap_scale}
cw_mb5 mb5 vss {0.15f*wire_scale*cap_scale}
cw_tc tc vss {0.15f*wire_scale*cap_scale}
cw_mc0 mc0 vss {0.15f*wire_scale*cap_scale}
cw_mc1 mc1 vss {0.15f*wire_scale*cap_scale}
cw_mc2 mc2 vss {0.15f*wire_scale*cap_scale}
cw_mc3 mc3 vss {0.15f*wire_scale*cap_scale}
cw_mc4 mc4 vss {0.15f*wire_scale*cap_scale}
cw_mc5 mc5 vss {0.15f*wire_scale*cap_scale}
cw_ffb ffb vss {0.15f*wire_scale*cap_scale}
cw_fsb fsb vss {0.15f*wire_scale*cap_scale}
cw_e1 e1 vss {0.15f*wire_scale*cap_scale}
cw_run run vss {0.15f*wire_scale*cap_scale}
cw_f1 f1 vss {0.15f*wire_scale*cap_scale}
cw_fast fast vss {0.15f*wire_scale*cap_scale}
cw_l1 l1 vss {0.15f*wire_scale*cap_scale}
cw_slow slow vss {0.15f*wire_scale*cap_scale}
cw_holdb holdb vss {0.15f*wire_scale*cap_scale}
cw_h1 h1 vss {0.15f*wire_scale*cap_scale}
cw_hold hold vss {0.15f*wire_scale*cap_scale}
cw_csa csa vss {0.15f*wire_scale*cap_scale}
cw_sp sp vss {0.15f*wire_scale*cap_scale}
cw_sn sn vss {0.15f*wire_scale*cap_scale}
cw_csb csb vss {0.15f*wire_scale*cap_scale}
cw_gp gp vss {0.15f*wire_scale*cap_scale}
cw_gn gn vss {0.15f*wire_scale*cap_scale}
cw_dp dp vss {0.15f*wire_scale*cap_scale}
cw_dn dn vss {0.15f*wire_scale*cap_scale}
cw_gd gd vss {0.15f*wire_scale*cap_scale}
cw_dd dd vss {0.15f*wire_scale*cap_scale}
cw_vpg vpg vss {0.15f*wire_scale*cap_scale}
cw_vsc vsc vss {0.15f*wire_scale*cap_scale}
cw_vsr vsr vss {0.15f*wire_scale*cap_scale}
cw_ccs ccs vss {0.15f*wire_scale*cap_scale}
cw_vbo vbo vss {0.15f*wire_scale*cap_scale}
cw_st st vss {0.15f*wire_scale*cap_scale}
cw_a1 a1 vss {0.15f*wire_scale*cap_scale}
cw_a2 a2 vss {0.15f*wire_scale*cap_scale}
cw_vgl vgl vss {0.15f*wire_scale*cap_scale}
cw_vgk vgk vss {0.15f*wire_scale*cap_scale}
cw_z1 z1 vss {0.15f*wire_scale*cap_scale}
cw_z2 z2 vss {0.15f*wire_scale*cap_scale}
.ends charge_pump
