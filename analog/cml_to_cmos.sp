.subckt cml_to_cmos inp inn out outb vdd vss

* tail bias
rbias vdd vbn {30k*res_scale}
Nbd vbn vbn vss vss nmos_lvt nfin=2 l=42n $ diode, 1:4 into the tail
Ntail tail vbn vss vss nmos_lvt nfin=8 l=42n $ long for output resistance at 0.1 v headroom

* input pair into diode loads
Nin1 x1 inp tail vss nmos_lvt nfin=4 l=21n $ full steering from a 0.2 v swing
Nin2 x2 inn tail vss nmos_lvt nfin=4 l=21n $ matches Nin1
Npd1 x1 x1 vdd vdd pmos_slvt nfin=8 l=21n $ low vsg keeps the pair out of triode
Npd2 x2 x2 vdd vdd pmos_slvt nfin=8 l=21n $ matches Npd1

* true side, pushed by x1 and pulled by a copy of x2
Npua a x1 vdd vdd pmos_slvt nfin=8 l=21n $ 1:1 copy of x1
Npcb nb x2 vdd vdd pmos_slvt nfin=8 l=21n $ 1:1 copy of x2
Ndb nb nb vss vss nmos_lvt nfin=4 l=21n $ diode for the pull mirror
Nla a nb vss vss nmos_lvt nfin=4 l=21n $ 1:1 pull

* complement side, pushed by x2 and pulled by a copy of x1
Npub b x2 vdd vdd pmos_slvt nfin=8 l=21n $ 1:1 copy of x2
Npca na x1 vdd vdd pmos_slvt nfin=8 l=21n $ 1:1 copy of x1
Nda na na vss vss nmos_lvt nfin=4 l=21n $ diode for the pull mirror
Nlb b na vss vss nmos_lvt nfin=4 l=21n $ 1:1 pull

* first inverters
Npia ab a vdd vdd pmos_lvt nfin=2 l=21n $ small load on the comparator node
Nia ab a vss vss nmos_lvt nfin=2 l=21n $ small load on the comparator node
Npib bb b vdd vdd pmos_lvt nfin=2 l=21n $ small load on the comparator node
Nib bb b vss vss nmos_lvt nfin=2 l=21n $ small load on the comparator node

* the weak latch aligns the two rails, which averages out the threshold skew of each side
Npxa ab bb vdd vdd pmos_lvt nfin=1 l=21n $ weak, half the first inverter
Nxa ab bb vss vss nmos_lvt nfin=1 l=21n $ weak
Npxb bb ab vdd vdd pmos_lvt nfin=1 l=21n $ weak
Nxb bb ab vss vss nmos_lvt nfin=1 l=21n $ weak

* output drivers
Npoa out ab vdd vdd pmos_lvt nfin=4 l=21n $ drives a tspc clock input
Noa out ab vss vss nmos_lvt nfin=4 l=21n $ drives a tspc clock input
Npob outb bb vdd vdd pmos_lvt nfin=4 l=21n $ same load on the complement
Nob outb bb vss vss nmos_lvt nfin=4 l=21n $ same load on the complement

cw_vbn vbn vss {0.15f*wire_scale*cap_scale}
cw_tail tail vss {0.15f*wire_scale*cap_scale}
cw_x1 x1 vss {0.15f*wire_scale*cap_scale}
cw_x2 x2 vss {0.15f*wire_scale*cap_scale}
cw_a a vss {0.15f*wire_scale*cap_scale}
cw_b b vss {0.15f*wire_scale*cap_scale}
cw_na na vss {0.15f*wire_scale*cap_scale}
cw_nb nb vss {0.15f*wire_scale*cap_scale}
cw_ab ab vss {0.15f*wire_scale*cap_scale}
cw_bb bb vss {0.15f*wire_scale*cap_scale}
.ends cml_to_cmos
