.subckt select_inverter in out vdd vss
Nn out in vss vss nmos_lvt nfin=3 l=21n $ as strong as the flop output, so a select and its complement cross together
Np out in vdd vdd pmos_lvt nfin=3 l=21n $ as strong as the flop output, so a select and its complement cross together
.ends select_inverter
