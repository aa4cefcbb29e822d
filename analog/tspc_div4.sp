.subckt tspc_div4 clk out vdd vss

* first divide-by-2, clocked by clk
Np11 x1 qb1 vdd vdd pmos_lvt nfin=2 l=21n $ input latch, transparent while clk is low
Np12 a1 clk x1 vdd pmos_lvt nfin=2 l=21n $ input latch, transparent while clk is low
Nn11 a1 qb1 vss vss nmos_lvt nfin=1 l=21n $ input latch pull-down
Np13 b1 clk vdd vdd pmos_lvt nfin=1 l=21n $ precharge while clk is low
Nn12 b1 a1 y1 vss nmos_lvt nfin=2 l=21n $ evaluate stack
Nn13 y1 clk vss vss nmos_lvt nfin=2 l=21n $ evaluate stack
Np14 qb1 b1 vdd vdd pmos_lvt nfin=2 l=21n $ output latch pull-up
Nn14 qb1 clk z1 vss nmos_lvt nfin=2 l=21n $ output latch, transparent while clk is high
Nn15 z1 b1 vss vss nmos_lvt nfin=2 l=21n $ output latch pull-down
Npb1 clk2 qb1 vdd vdd pmos_lvt nfin=2 l=21n $ isolates the dynamic qb1 from the second stage
Nnb1 clk2 qb1 vss vss nmos_lvt nfin=2 l=21n $ isolates the dynamic qb1 from the second stage

* second divide-by-2, clocked by clk2
Np21 x2 qb2 vdd vdd pmos_lvt nfin=1 l=21n $ half the rate, half the size
Np22 a2 clk2 x2 vdd pmos_lvt nfin=1 l=21n $ half the rate, half the size
Nn21 a2 qb2 vss vss nmos_lvt nfin=1 l=21n $ input latch pull-down
Np23 b2 clk2 vdd vdd pmos_lvt nfin=1 l=21n $ precharge while clk2 is low
Nn22 b2 a2 y2 vss nmos_lvt nfin=1 l=21n $ evaluate stack
Nn23 y2 clk2 vss vss nmos_lvt nfin=1 l=21n $ evaluate stack
Np24 qb2 b2 vdd vdd pmos_lvt nfin=1 l=21n $ output latch pull-up
Nn24 qb2 clk2 z2 vss nmos_lvt nfin=1 l=21n $ output latch, transparent while clk2 is high
Nn25 z2 b2 vss vss nmos_lvt nfin=1 l=21n $ output latch pull-down

* output buffer
Npo1 ob qb2 vdd vdd pmos_lvt nfin=1 l=21n $ light load on the dynamic qb2
Nno1 ob qb2 vss vss nmos_lvt nfin=1 l=21n $ light load on the dynamic qb2
Npo2 out ob vdd vdd pmos_lvt nfin=4 l=21n $ drives the logic clock tree
Nno2 out ob vss vss nmos_lvt nfin=4 l=21n $ drives the logic clock tree

* bleeders give the dynamic nodes a dc level, without which the operating point of a static clock
* does not solve, and move a held node by under 1 mV in a 625 ps half cycle
rb_x1 x1 vss {10g*res_scale}
rb_a1 a1 vss {10g*res_scale}
rb_b1 b1 vss {10g*res_scale}
rb_y1 y1 vss {10g*res_scale}
rb_z1 z1 vss {10g*res_scale}
rb_qb1 qb1 vss {10g*res_scale}
rb_x2 x2 vss {10g*res_scale}
rb_a2 a2 vss {10g*res_scale}
rb_b2 b2 vss {10g*res_scale}
rb_y2 y2 vss {10g*res_scale}
rb_z2 z2 vss {10g*res_scale}
rb_qb2 qb2 vss {10g*res_scale}

cw_x1 x1 vss {0.15f*wire_scale*cap_scale}
cw_a1 a1 vss {0.15f*wire_scale*cap_scale}
cw_b1 b1 vss {0.15f*wire_scale*cap_scale}
cw_y1 y1 vss {0.15f*wire_scale*cap_scale}
cw_z1 z1 vss {0.15f*wire_scale*cap_scale}
cw_qb1 qb1 vss {0.15f*wire_scale*cap_scale}
cw_clk2 clk2 vss {0.15f*wire_scale*cap_scale}
cw_x2 x2 vss {0.15f*wire_scale*cap_scale}
cw_a2 a2 vss {0.15f*wire_scale*cap_scale}
cw_b2 b2 vss {0.15f*wire_scale*cap_scale}
cw_y2 y2 vss {0.15f*wire_scale*cap_scale}
cw_z2 z2 vss {0.15f*wire_scale*cap_scale}
cw_qb2 qb2 vss {0.15f*wire_scale*cap_scale}
cw_ob ob vss {0.15f*wire_scale*cap_scale}
.ends
