.subckt xor_detector ap an bp bn outp outn vdd vss

* bias
rbias vdd vbn {4.85k*res_scale}
Nbd vbn vbn vss vss nmos_lvt nfin=8 l=42n $ diode, 60 ua
Nmir vbpd vbn vss vss nmos_lvt nfin=8 l=42n $ copy for the pmos source
Npd vbpd vbpd vdd vdd pmos_lvt nfin=16 l=42n $ diode for the complement source

* reference at the mean input level
rrap ap vref {200k*res_scale}
rran an vref {200k*res_scale}
rrbp bp vref {200k*res_scale}
rrbn bn vref {200k*res_scale}
cref vref vss {20f*cap_scale}

* low group: corp conducts while ap and bp are both low
Nt1 t1 vbn vss vss nmos_lvt nfin=8 l=42n $ same as the diode
Na1 corn ap t1 vss nmos_slvt nfin=16 l=42n $ 2.5 mv sigma; each input's offset moves its tap's crossing directly
Nb1 corn bp t1 vss nmos_slvt nfin=16 l=42n $ same as Na1 so a and b are alike
No1 corp vref t1 vss nmos_slvt nfin=16 l=42n $ same as the inputs

* high group: corp conducts while an and bn are both low
Nt2 t2 vbn vss vss nmos_lvt nfin=8 l=42n $ same as the diode
Na2 corn an t2 vss nmos_slvt nfin=16 l=42n $ same as Na1
Nb2 corn bn t2 vss nmos_slvt nfin=16 l=42n $ same as Na1
No2 corp vref t2 vss nmos_slvt nfin=16 l=42n $ same as No1

* the four input drains carry one tail more than corp, so one tail is returned here
Nps corn vbpd vdd vdd pmos_lvt nfin=16 l=42n $ copy of one tail

* loads with a shared drop to centre the core level for the limiter
rcom vdd top {0.7k*res_scale}
rlp top corp {5k*res_scale} $ 0.09 v each way at the slow corner, at twice the current for half the time constant
rln top corn {5k*res_scale}

* dummies balance the drain load of corp and corn
Ndp1 corp vss vss vss nmos_slvt nfin=16 l=42n $ off, like Na1
Ndp2 corp vss vss vss nmos_slvt nfin=16 l=42n $ off, like Nb1
Npdp corp vdd vdd vdd pmos_lvt nfin=16 l=42n $ off, like Nps

* limiter: the core decides against the mean input level and swings little at the slow corner, so this stage
* gives the pump pairs enough swing to switch fully at every corner
Ntl tl vbn vss vss nmos_lvt nfin=8 l=42n $ same as the core tails
Nlp outn corp tl vss nmos_slvt nfin=64 l=21n $ 1.25 mv sigma: its offset moves both edges of every pulse
Nln outp corn tl vss nmos_slvt nfin=64 l=21n $ matches Nlp
rlimt vdd ltop {1.35k*res_scale} $ high level vdd - 0.08 v for the pump pairs
rlimp ltop outp {4.15k*res_scale} $ 0.25 v swing at tt
rlimn ltop outn {4.15k*res_scale}

cw_vbn vbn vss {0.15f*wire_scale*cap_scale}
cw_vbpd vbpd vss {0.15f*wire_scale*cap_scale}
cw_vref vref vss {0.15f*wire_scale*cap_scale}
cw_t1 t1 vss {0.15f*wire_scale*cap_scale}
cw_t2 t2 vss {0.15f*wire_scale*cap_scale}
cw_top top vss {0.15f*wire_scale*cap_scale}
cw_corp corp vss {0.15f*wire_scale*cap_scale}
cw_corn corn vss {0.15f*wire_scale*cap_scale}
cw_tl tl vss {0.15f*wire_scale*cap_scale}
cw_ltop ltop vss {0.15f*wire_scale*cap_scale}
.ends xor_detector
