.subckt selector_source clock clockb outp outn vdd vss
rin clock gate {200}
rinb clockb gateb {200}
Nbufn gatei gate vss vss nmos_lvt nfin=4 l=21n
Nbufp gatei gate vdd vdd pmos_lvt nfin=4 l=21n
Nbufbn gatebi gateb vss vss nmos_lvt nfin=4 l=21n
Nbufbp gatebi gateb vdd vdd pmos_lvt nfin=4 l=21n
Np outp gatei tail vss nmos_lvt nfin=8 l=21n
Nn outn gatebi tail vss nmos_lvt nfin=8 l=21n
rtailbias vdd vbias {8k*res_scale}
Nbias vbias vbias vss vss nmos_lvt nfin=2 l=42n
Ntail tail vbias vss vss nmos_lvt nfin=16 l=42n
rlp vdd outp {source_load*res_scale}
rln vdd outn {source_load*res_scale}
cbp outp vss {source_cap*cap_scale}
cbn outn vss {source_cap*cap_scale}
.ends selector_source
