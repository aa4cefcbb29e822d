.subckt bias_vi vcp vcn vbn vbp ibias vdd vss

* references
r1 vdd vlo {30k*res_scale} $ low level at 4/7 of vdd, 10 uA ladder
r2 vlo vcm {5k*res_scale} $ ratio sets vdd - 0.3 V at 0.7 V
r3 vcm vss {35k*res_scale} $ common mode at vdd/2, where the pump holds vcp and vcn

* v-i converter
Nref pa vcm sref vss nmos_slvt nfin=10 l=42n $ sets the current at vd = 0 against the same common mode
rref sref vss {1k*res_scale} $ 5k over 5, the fin ratio to Nvp
Nvp pa vcp sp vss nmos_slvt nfin=2 l=42n $ degenerated so the current follows vcp nearly linearly
rvp sp vss {5k*res_scale} $ degeneration, sets the converter gain
Nvn pn vcn sn vss nmos_slvt nfin=2 l=42n $ matched to Nvp
rvn sn vss {5k*res_scale} $ matched to rvp
Nmn pn pn vdd vdd pmos_slvt nfin=4 l=42n $ diode for the vcn current
Nmnc pa pn vdd vdd pmos_slvt nfin=4 l=42n $ returns the vcn current into pa to subtract it
Nma pa pa vdd vdd pmos_slvt nfin=16 l=42n $ diode carries half a tail current
Nmac vbn pa vdd vdd pmos_slvt nfin=16 l=42n $ copy into the tail master
Nbn vbn vbn vss vss nmos_lvt nfin=6 l=42n $ master of every tail at half size

* pump copy
Nib ibias vbn vss vss nmos_lvt nfin=12 l=42n $ one full tail current

* replica half cell
Nrt rt vbn vss vss nmos_lvt nfin=6 l=42n $ half of a cell tail
Nri rep vdd rt vss nmos_slvt nfin=5 l=21n $ on side of the pair at half size
Nrd rep rep vdd vdd pmos_slvt nfin=4 l=21n $ load diode at half size
Nrb rep vbp vdd vdd pmos_slvt nfin=4 l=21n $ biased load at half size

* replica amplifier
Na1 amid rep asrc vss nmos_slvt nfin=4 l=42n $ vbp follows the replica level
Na2 vbp vlo asrc vss nmos_slvt nfin=4 l=42n $ against the low-level reference
Nap1 amid amid vdd vdd pmos_slvt nfin=4 l=42n $ mirror load
Nap2 vbp amid vdd vdd pmos_slvt nfin=4 l=42n $ mirror load
ra asrc vss {4k*res_scale} $ about 40 uA so vbp settles within 0.5 ns

* bias filters
cbn vbn vss {20f*cap_scale} $ holds vbn against tail kickback
cbp vbp vss {2f*cap_scale} $ small, the amplifier output is the dominant pole

* wire loads
cw_vlo vlo vss {0.15f*wire_scale*cap_scale}
cw_vcm vcm vss {0.15f*wire_scale*cap_scale}
cw_pa pa vss {0.15f*wire_scale*cap_scale}
cw_pn pn vss {0.15f*wire_scale*cap_scale}
cw_sref sref vss {0.15f*wire_scale*cap_scale}
cw_sp sp vss {0.15f*wire_scale*cap_scale}
cw_sn sn vss {0.15f*wire_scale*cap_scale}
cw_rt rt vss {0.15f*wire_scale*cap_scale}
cw_rep rep vss {0.15f*wire_scale*cap_scale}
cw_amid amid vss {0.15f*wire_scale*cap_scale}
cw_asrc asrc vss {0.15f*wire_scale*cap_scale}

.ends bias_vi
