.subckt rc_timer start done vdd vss

* start inverter
Nsp startb start vdd vdd pmos_rvt nfin=1 l=21n $ logic
Nsn startb start vss vss nmos_rvt nfin=1 l=21n $ logic

* timing capacitor, charged from vdd through rt, one time constant to 1 - 1/e of vdd
rt vdd ct {600k*res_scale} $ same kind as the v-i degeneration, about 60 ns with ct
ct ct vss {100f*cap_scale} $ same kind as the integrating capacitors
Ndis ct startb vss vss nmos_lvt nfin=2 l=21n $ empties ct in well under a logic cycle

* threshold at 1 - 1/e of vdd
rtop vdd vth {368k*res_scale}
rbot vth vss {632k*res_scale}

* comparator
rbias vdd vbn {100k*res_scale}
Nbd vbn vbn vss vss nmos_lvt nfin=2 l=42n $ diode, about 3 ua
Ntail tail vbn vss vss nmos_lvt nfin=2 l=42n $ tail, matches the diode
Nc1 o1 ct tail vss nmos_slvt nfin=2 l=42n $ long pair for a low offset
Nc2 o2 vth tail vss nmos_slvt nfin=2 l=42n $ matches Nc1
Npd o1 o1 vdd vdd pmos_lvt nfin=2 l=42n $ mirror diode
Npm o2 o1 vdd vdd pmos_lvt nfin=2 l=42n $ mirror, o2 rises once ct passes vth

* output
Nip1 ob o2 vdd vdd pmos_rvt nfin=1 l=21n $ logic
Nin1 ob o2 vss vss nmos_rvt nfin=1 l=21n $ logic
Nip2 done ob vdd vdd pmos_rvt nfin=2 l=21n $ drives the bridge and synchroniser input
Nin2 done ob vss vss nmos_rvt nfin=2 l=21n $ drives the bridge and synchroniser input

cw_startb startb vss {0.15f*wire_scale*cap_scale}
cw_ct ct vss {0.15f*wire_scale*cap_scale}
cw_vth vth vss {0.15f*wire_scale*cap_scale}
cw_vbn vbn vss {0.15f*wire_scale*cap_scale}
cw_tail tail vss {0.15f*wire_scale*cap_scale}
cw_o1 o1 vss {0.15f*wire_scale*cap_scale}
cw_o2 o2 vss {0.15f*wire_scale*cap_scale}
cw_ob ob vss {0.15f*wire_scale*cap_scale}
.ends rc_timer
