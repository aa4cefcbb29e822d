.subckt clock_driver in out vdd vss

* three inverters, so out is the falling-edge clock of the select flops
Nn1 mid1 in vss vss nmos_lvt nfin=2 l=21n $ light load on the divider output
Np1 mid1 in vdd vdd pmos_lvt nfin=3 l=21n $ pmos wider for equal edges
Nn2 mid2 mid1 vss vss nmos_lvt nfin=6 l=21n $ fanout 3
Np2 mid2 mid1 vdd vdd pmos_lvt nfin=9 l=21n $ fanout 3
Nn3 out mid2 vss vss nmos_lvt nfin=20 l=21n $ drives the 14 flop clock inputs, 168 fins
Np3 out mid2 vdd vdd pmos_lvt nfin=30 l=21n $ drives the 14 flop clock inputs, 168 fins

cw_mid1 mid1 vss {0.15f*wire_scale*cap_scale}
cw_mid2 mid2 vss {0.15f*wire_scale*cap_scale}
.ends clock_driver
