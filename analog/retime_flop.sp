.subckt retime_flop d clk q vdd vss

* clock phases
Npc1 clkb clk vdd vdd pmos_lvt nfin=6 l=21n $ strong to keep the sampling delay short and unmoved by wire load
Nnc1 clkb clk vss vss nmos_lvt nfin=6 l=21n $ strong to keep the sampling delay short and unmoved by wire load
Npc2 clki clkb vdd vdd pmos_lvt nfin=4 l=21n $ true clock for the pass gates
Nnc2 clki clkb vss vss nmos_lvt nfin=4 l=21n $ true clock for the pass gates

* master, open while clk is low
Npm1 d clki m vdd pmos_lvt nfin=3 l=21n $ pass gate, wide so the wire on m hardly moves the sampling point
Nnm1 d clkb m vss nmos_lvt nfin=3 l=21n $ pass gate, wide so the wire on m hardly moves the sampling point
Npm2 mb m vdd vdd pmos_lvt nfin=3 l=21n $ master inverter, drives the slave pass gate
Nnm2 mb m vss vss nmos_lvt nfin=3 l=21n $ master inverter, drives the slave pass gate
Npm3 mf mb vdd vdd pmos_lvt nfin=1 l=42n $ weak keeper, long to be overwritten easily
Nnm3 mf mb vss vss nmos_lvt nfin=1 l=42n $ weak keeper, long to be overwritten easily
Npm4 mf clkb m vdd pmos_lvt nfin=1 l=21n $ closes the keeper loop while clk is high
Nnm4 mf clki m vss nmos_lvt nfin=1 l=21n $ closes the keeper loop while clk is high

* slave, open while clk is high
Nps1 mb clkb s vdd pmos_lvt nfin=2 l=21n $ pass gate, full swing both ways
Nns1 mb clki s vss nmos_lvt nfin=2 l=21n $ pass gate, full swing both ways
Nps2 sb s vdd vdd pmos_lvt nfin=1 l=21n $ slave inverter, loop only
Nns2 sb s vss vss nmos_lvt nfin=1 l=21n $ slave inverter, loop only
Nps3 sf sb vdd vdd pmos_lvt nfin=1 l=42n $ weak keeper, long to be overwritten easily
Nns3 sf sb vss vss nmos_lvt nfin=1 l=42n $ weak keeper, long to be overwritten easily
Nps4 sf clki s vdd pmos_lvt nfin=1 l=21n $ closes the keeper loop while clk is low
Nns4 sf clkb s vss nmos_lvt nfin=1 l=21n $ closes the keeper loop while clk is low

* output
Npq q s vdd vdd pmos_lvt nfin=3 l=21n $ drives a select line or a synchroniser
Nnq q s vss vss nmos_lvt nfin=3 l=21n $ drives a select line or a synchroniser

cw_clkb clkb vss {0.15f*wire_scale*cap_scale}
cw_clki clki vss {0.15f*wire_scale*cap_scale}
cw_m m vss {0.15f*wire_scale*cap_scale}
cw_mb mb vss {0.15f*wire_scale*cap_scale}
cw_mf mf vss {0.15f*wire_scale*cap_scale}
cw_s s vss {0.15f*wire_scale*cap_scale}
cw_sb sb vss {0.15f*wire_scale*cap_scale}
cw_sf sf vss {0.15f*wire_scale*cap_scale}
.ends
