.subckt band_buffer in out vdd vss
Nn1 mid in vss vss nmos_lvt nfin=6 l=21n $ a light load on the logic's band output
Np1 mid in vdd vdd pmos_lvt nfin=9 l=21n $ pmos wider for equal edges
Nn2 out mid vss vss nmos_lvt nfin=36 l=21n $ the ten cells' switches, up to 1920 fins in band 5, settle within a cycle at ss
Np2 out mid vdd vdd pmos_lvt nfin=54 l=21n $ pmos wider for equal edges

cw_mid mid vss {0.15f*wire_scale*cap_scale}
.ends band_buffer
