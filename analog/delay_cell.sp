.subckt delay_cell inp inn outp outn vbn vbp bt1 bt2 bt3 bt4 bt5 vdd vss

* pair and tail
* every device is sixteen times its first size, so the split's sigma at ff falls from 6.3 to 1.6 ps (3 sigma inside 5 ps)
Nin1 outn inp tail vss nmos_slvt nfin=160 l=21n $ slvt leaves the tail node high enough for the tail to saturate
Nin2 outp inn tail vss nmos_slvt nfin=160 l=21n $ steers the largest tail current, 3 ma at ff, with a 0.3 v swing
Nt tail vbn vss vss nmos_slvt nfin=256 l=42n $ twice the bias_vi master, wide so vbn leaves the bias copies headroom

* symmetric loads
Nlpd outp outp vdd vdd pmos_slvt nfin=64 l=21n $ diode half passes a third of the smallest tail current at the low level
Nlpb outp vbp vdd vdd pmos_slvt nfin=192 l=21n $ biased half carries the rest over the 3:1 tail range, the split's largest share
Nlnd outn outn vdd vdd pmos_slvt nfin=64 l=21n $ as Nlpd
Nlnb outn vbp vdd vdd pmos_slvt nfin=192 l=21n $ as Nlpb

* band loads, each about 1.3 times the delay of the band before
* 14.8 times the first capacitors, which with the larger switches and the outside loads keeps each band within about 2%
* the switch sits between the capacitor and vss so that its gate sees the full supply
c1p outp sw1p {19.98f*cap_scale}
c1n outn sw1n {19.98f*cap_scale}
Ns1p sw1p bt1 vss vss nmos_lvt nfin=32 l=21n $ on resistance times capacitor near 3 ps
Ns1n sw1n bt1 vss vss nmos_lvt nfin=32 l=21n $ on resistance times capacitor near 3 ps
c2p outp sw2p {25.90f*cap_scale}
c2n outn sw2n {25.90f*cap_scale}
Ns2p sw2p bt2 vss vss nmos_lvt nfin=48 l=21n $ on resistance times capacitor near 3 ps
Ns2n sw2n bt2 vss vss nmos_lvt nfin=48 l=21n $ on resistance times capacitor near 3 ps
c3p outp sw3p {34.04f*cap_scale}
c3n outn sw3n {34.04f*cap_scale}
Ns3p sw3p bt3 vss vss nmos_lvt nfin=64 l=21n $ on resistance times capacitor near 3 ps
Ns3n sw3n bt3 vss vss nmos_lvt nfin=64 l=21n $ on resistance times capacitor near 3 ps
c4p outp sw4p {43.66f*cap_scale}
c4n outn sw4n {43.66f*cap_scale}
Ns4p sw4p bt4 vss vss nmos_lvt nfin=80 l=21n $ on resistance times capacitor near 3 ps
Ns4n sw4n bt4 vss vss nmos_lvt nfin=80 l=21n $ on resistance times capacitor near 3 ps
c5p outp sw5p {56.98f*cap_scale}
c5n outn sw5n {56.98f*cap_scale}
Ns5p sw5p bt5 vss vss nmos_lvt nfin=96 l=21n $ on resistance times capacitor near 3 ps
Ns5n sw5n bt5 vss vss nmos_lvt nfin=96 l=21n $ on resistance times capacitor near 3 ps

* wire loads
cw_tail tail vss {0.15f*wire_scale*cap_scale}
cw_sw1p sw1p vss {0.15f*wire_scale*cap_scale}
cw_sw1n sw1n vss {0.15f*wire_scale*cap_scale}
cw_sw2p sw2p vss {0.15f*wire_scale*cap_scale}
cw_sw2n sw2n vss {0.15f*wire_scale*cap_scale}
cw_sw3p sw3p vss {0.15f*wire_scale*cap_scale}
cw_sw3n sw3n vss {0.15f*wire_scale*cap_scale}
cw_sw4p sw4p vss {0.15f*wire_scale*cap_scale}
cw_sw4n sw4n vss {0.15f*wire_scale*cap_scale}
cw_sw5p sw5p vss {0.15f*wire_scale*cap_scale}
cw_sw5n sw5n vss {0.15f*wire_scale*cap_scale}

* fifteen more copies of a tap's outside load (trees, detectors, converters, wire)
* a capacitor alone follows the passives' spread and the tap's gates do not, so a gate takes part of it
cop outp vss {27.6f*cap_scale}
con outn vss {27.6f*cap_scale}
Ngp vss outp vss vss nmos_lvt nfin=324 l=21n $ fifteen copies of the tap's gate share
Ngn vss outn vss vss nmos_lvt nfin=324 l=21n $ as Ngp

.ends delay_cell
