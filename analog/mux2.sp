.subckt mux2 ap an bp bn sel selb outp outn vdd vss

* tail bias
rbias vdd vbn {24k*res_scale}
Nbias vbn vbn vss vss nmos_slvt nfin=2 l=42n $ diode, 1:4 into each tail, slvt so the swing holds at low supply
Ntaila taila vbn vss vss nmos_slvt nfin=8 l=42n $ long for output resistance at 0.15 v headroom
Ntailb tailb vbn vss vss nmos_slvt nfin=8 l=42n $ matches Ntaila

* input pairs, never switched off
Na1 da1 ap taila vss nmos_lvt nfin=8 l=21n $ low current density keeps the gain above one when slow and hot
Na2 da2 an taila vss nmos_lvt nfin=8 l=21n $ matches Na1
Nb1 db1 bp tailb vss nmos_lvt nfin=8 l=21n $ same input load as the a side
Nb2 db2 bn tailb vss nmos_lvt nfin=8 l=21n $ matches Nb1

* common-gate switches to the output
Nca1 outn sel da1 vss nmos_slvt nfin=6 l=21n $ low vgs leaves the pair 0.1 v of drain headroom
Nca2 outp sel da2 vss nmos_slvt nfin=6 l=21n $ matches Nca1
Ncb1 outn selb db1 vss nmos_slvt nfin=6 l=21n $ matches Nca1
Ncb2 outp selb db2 vss nmos_slvt nfin=6 l=21n $ matches Nca1

* the idle pair is dumped into a replica of the output rather than cancelled on the load, because the
* load has no room for its current at 0.7 v, and the replica keeps the pair drains the same in both states
Nda1 dumpn selb da1 vss nmos_slvt nfin=6 l=21n $ same as the output switch
Nda2 dumpp selb da2 vss nmos_slvt nfin=6 l=21n $ same as the output switch
Ndb1 dumpn sel db1 vss nmos_slvt nfin=6 l=21n $ same as the output switch
Ndb2 dumpp sel db2 vss nmos_slvt nfin=6 l=21n $ same as the output switch
rdumpp vdd dumpp {5.6k*res_scale} $ replica of rloadp
rdumpn vdd dumpn {5.6k*res_scale} $ replica of rloadn
cdumpp dumpp vss {1.3f*cap_scale} $ phase bus and next input
cdumpn dumpn vss {1.3f*cap_scale} $ phase bus and next input

* loads
rloadp vdd outp {5.6k*res_scale} $ 0.3 v swing at 55 ua
rloadn vdd outn {5.6k*res_scale} $ matches rloadp

cw_vbn vbn vss {0.15f*wire_scale*cap_scale}
cw_taila taila vss {0.15f*wire_scale*cap_scale}
cw_tailb tailb vss {0.15f*wire_scale*cap_scale}
cw_da1 da1 vss {0.15f*wire_scale*cap_scale}
cw_da2 da2 vss {0.15f*wire_scale*cap_scale}
cw_db1 db1 vss {0.15f*wire_scale*cap_scale}
cw_db2 db2 vss {0.15f*wire_scale*cap_scale}
cw_dumpp dumpp vss {0.15f*wire_scale*cap_scale}
cw_dumpn dumpn vss {0.15f*wire_scale*cap_scale}
.ends mux2
