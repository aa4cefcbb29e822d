.subckt rc_timer start done vdd vss

* start inverter
Nsp startb start vdd vdd pmos_rvt nfin=4 l=21n $ drives the discharge gate in 20 ps
Nsn startb start vss vss nmos_rvt nfin=4 l=21n $ drives the discharge gate in 20 ps

* timing capacitor, charged from vdd through rt, one time constant to 1 - 1/e of vdd
rt vdd ct {200k*res_scale} $ same kind as the v-i degeneration, about 60 ns with ct
ct ct vss {300f*cap_scale} $ same kind as the integrating capacitors; large, so the comparator's gate adds under 2%
Ndis ct startb vss vss nmos_sram nfin=36 l=21n $ 0.3 kohm leaves under 1 mv on ct one 1.25 ns logic cycle after start falls; the sram device leaks 1 na at 125 c, 0.1% of the charging current, where lvt would leak 60 na

* threshold at 1 - 1/e of vdd
rtop vdd vth {368k*res_scale}
rbot vth vss {632k*res_scale}

* comparator
rbias vdd vbn {100k*res_scale}
Nbd vbn vbn vss vss nmos_lvt nfin=2 l=42n $ diode, about 3 ua
Ntail tail vbn vss vss nmos_lvt nfin=2 l=42n $ tail, matches the diode
Nc1 o1 vth tail vss nmos_slvt nfin=64 l=42n $ 1.8 mv of offset at one sigma with the mirror, 1% of the time constant
Nc2 o2 ct tail vss nmos_slvt nfin=64 l=42n $ matches Nc1
Npd o1 o1 vdd vdd pmos_lvt nfin=64 l=42n $ mirror diode, as large as the pair for its offset
Npm o2 o1 vdd vdd pmos_lvt nfin=64 l=42n $ mirror, o2 falls once ct passes vth

* second stage at the mirror's current density, so o2 sits at o1 when the inputs balance; with an inverter
* here the comparator tripped 7 mv early at 125 c, 2% of the time constant
Npo o3 o2 vdd vdd pmos_lvt nfin=64 l=42n $ the mirror's size and current, o3 rises with o2 low
Nno o3 vbn vss vss nmos_lvt nfin=1 l=42n $ half the tail, the current of one mirror side
co3 o3 vss {1f*cap_scale} $ slows o3 to 2 v/ns; without it the transient lost convergence at the trip

* output
Nip1 ob o3 vdd vdd pmos_rvt nfin=1 l=21n $ logic
Nin1 ob o3 vss vss nmos_rvt nfin=1 l=21n $ logic
Nip2 done ob vdd vdd pmos_rvt nfin=2 l=21n $ drives the bridge and synchroniser input
Nin2 done ob vss vss nmos_rvt nfin=2 l=21n $ drives the bridge and synchroniser input

cw_startb startb vss {0.15f*wire_scale*cap_scale}
cw_ct ct vss {0.15f*wire_scale*cap_scale}
cw_vth vth vss {0.15f*wire_scale*cap_scale}
cw_vbn vbn vss {0.15f*wire_scale*cap_scale}
cw_tail tail vss {0.15f*wire_scale*cap_scale}
cw_o1 o1 vss {0.15f*wire_scale*cap_scale}
cw_o2 o2 vss {0.15f*wire_scale*cap_scale}
cw_o3 o3 vss {0.15f*wire_scale*cap_scale}
cw_ob ob vss {0.15f*wire_scale*cap_scale}
.ends rc_timer
