rc: rc timer from a logic start, with a restart after one logic cycle low
.include header.spice
.include cells.spice
.include stimulus.spice
.options method=trap

* the operating point at ss and -40 c did not solve until every node had 1 tohm to ground, which draws under 1 pa
.options rshunt=1e12

vsup vdd 0 {vdd}

* start through a logic gate
Ndp start drive vdd vdd pmos_rvt nfin=2 l=21n
Ndn start drive 0 0 nmos_rvt nfin=2 l=21n
cws start 0 {0.15f*wire_scale*cap_scale}

xrc start done vdd 0 rc_timer

* done drives the input of a synchroniser flop
Nlp load done vdd vdd pmos_rvt nfin=2 l=21n
Nln load done 0 0 nmos_rvt nfin=2 l=21n
cwd done 0 {0.15f*wire_scale*cap_scale}

.control
run
set wr_singlescale
wrdata rc.out v(start) v(done) v(xrc.ct) v(vdd)
echo "rc bench done"
.endc
.end
