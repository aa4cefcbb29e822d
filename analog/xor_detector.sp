.subckt xor_detector ap an bp bn outp outn vdd vss

* bias
rbias vdd vbn {9.7k*res_scale}
Nbd vbn vbn vss vss nmos_lvt nfin=4 l=42n $ diode, 30 ua
Nmir vbpd vbn vss vss nmos_lvt nfin=4 l=42n $ copy for the pmos source
Npd vbpd vbpd vdd vdd pmos_lvt nfin=8 l=42n $ diode for the complement source

* reference at the mean input level
rrap ap vref {200k*res_scale}
rran an vref {200k*res_scale}
rrbp bp vref {200k*res_scale}
rrbn bn vref {200k*res_scale}
cref vref vss {20f*cap_scale}

* low group: output conducts while ap and bp are both low
Nt1 t1 vbn vss vss nmos_lvt nfin=4 l=42n $ same as the diode
Na1 outn ap t1 vss nmos_slvt nfin=8 l=21n $ low vgs keeps the tail out of triode
Nb1 outn bp t1 vss nmos_slvt nfin=8 l=21n $ same as Na1 so a and b are alike
No1 outp vref t1 vss nmos_slvt nfin=8 l=21n $ same as the inputs

* high group: output conducts while an and bn are both low
Nt2 t2 vbn vss vss nmos_lvt nfin=4 l=42n $ same as the diode
Na2 outn an t2 vss nmos_slvt nfin=8 l=21n $ same as Na1
Nb2 outn bn t2 vss nmos_slvt nfin=8 l=21n $ same as Na1
No2 outp vref t2 vss nmos_slvt nfin=8 l=21n $ same as No1

* the four input drains carry one tail more than the outputs, so one tail is returned here
Nps outn vbpd vdd vdd pmos_lvt nfin=8 l=42n $ copy of one tail

* loads with a shared drop to centre the output level for the pump pairs
rcom vdd top {3.3k*res_scale}
rlp top outp {6.7k*res_scale}
rln top outn {6.7k*res_scale}

* dummies balance the drain load of the two outputs
Ndp1 outp vss vss vss nmos_slvt nfin=8 l=21n $ off, like Na1
Ndp2 outp vss vss vss nmos_slvt nfin=8 l=21n $ off, like Nb1
Npdp outp vdd vdd vdd pmos_lvt nfin=8 l=42n $ off, like Nps

cw_vbn vbn vss {0.15f*wire_scale*cap_scale}
cw_vbpd vbpd vss {0.15f*wire_scale*cap_scale}
cw_vref vref vss {0.15f*wire_scale*cap_scale}
cw_t1 t1 vss {0.15f*wire_scale*cap_scale}
cw_t2 t2 vss {0.15f*wire_scale*cap_scale}
cw_top top vss {0.15f*wire_scale*cap_scale}
.ends xor_detector
