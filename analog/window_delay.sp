.subckt window_delay in out vdd vss
Np1 mid in vdd vdd pmos_slvt nfin=4 l=21n $ fanout of 2.5 sets w, large against the wire load
Nn1 mid in vss vss nmos_slvt nfin=4 l=21n $ fanout of 2.5 sets w, large against the wire load
Np2 out mid vdd vdd pmos_slvt nfin=10 l=21n $ drives the flop data input hard, so w hardly moves with wire load
Nn2 out mid vss vss nmos_slvt nfin=10 l=21n $ drives the flop data input hard, so w hardly moves with wire load
cw_mid mid vss {0.15f*wire_scale*cap_scale}
.ends
