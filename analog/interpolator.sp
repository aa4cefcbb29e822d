.subckt interpolator op on ep en w0 w1 w2 w3 w4 w5 w6 w7 outp outn vdd vss

* tail bias
rbias vdd vbn {24k*res_scale}
Nbias vbn vbn vss vss nmos_slvt nfin=4 l=42n $ diode, 4:5 into each half tail, slvt as in mux2

* output and the replica that takes the idle pairs
rloadp vdd outp {1.2k*res_scale} $ eight 38 ua units give about 0.27 v through the degeneration
rloadn vdd outn {1.2k*res_scale} $ matches rloadp
rdumpp vdd dumpp {1.2k*res_scale} $ replica of rloadp
rdumpn vdd dumpn {1.2k*res_scale} $ replica of rloadn
cdumpp dumpp vss {0.5f*cap_scale} $ output buffer input and wire
cdumpn dumpn vss {0.5f*cap_scale} $ output buffer input and wire

* unit 0
Nwn0 wb0 w0 vss vss nmos_lvt nfin=1 l=21n $ local complement of the weight
Nwp0 wb0 w0 vdd vdd pmos_lvt nfin=1 l=21n $ local complement of the weight
Ntoa0 toa0 vbn vss vss nmos_slvt nfin=5 l=42n $ 19 ua half tail, long for matching between units
Ntob0 tob0 vbn vss vss nmos_slvt nfin=5 l=42n $ matches the other half
rdego0 toa0 tob0 {6k*res_scale} $ linear over the tree's swing, so the edges add and do not clip
Ntea0 tea0 vbn vss vss nmos_slvt nfin=5 l=42n $ 19 ua half tail, long for matching between units
Nteb0 teb0 vbn vss vss nmos_slvt nfin=5 l=42n $ matches the other half
rdege0 tea0 teb0 {6k*res_scale} $ linear over the tree's swing, so the edges add and do not clip
No10 do10 op toa0 vss nmos_lvt nfin=2 l=21n $ odd pair, never switched off
No20 do20 on tob0 vss nmos_lvt nfin=2 l=21n $ matches the odd pair
Ne10 de10 ep tea0 vss nmos_lvt nfin=2 l=21n $ even pair, same load as odd
Ne20 de20 en teb0 vss nmos_lvt nfin=2 l=21n $ matches the even pair
Nco10 outn w0 do10 vss nmos_slvt nfin=4 l=21n $ common-gate switch, headroom as in mux2
Nco20 outp w0 do20 vss nmos_slvt nfin=4 l=21n $ matches the odd switch
Nko10 dumpn wb0 do10 vss nmos_slvt nfin=4 l=21n $ same as the output switch
Nko20 dumpp wb0 do20 vss nmos_slvt nfin=4 l=21n $ same as the output switch
Nce10 outn wb0 de10 vss nmos_slvt nfin=4 l=21n $ matches the odd switch
Nce20 outp wb0 de20 vss nmos_slvt nfin=4 l=21n $ matches the odd switch
Nke10 dumpn w0 de10 vss nmos_slvt nfin=4 l=21n $ same as the output switch
Nke20 dumpp w0 de20 vss nmos_slvt nfin=4 l=21n $ same as the output switch

* unit 1
Nwn1 wb1 w1 vss vss nmos_lvt nfin=1 l=21n $ local complement of the weight
Nwp1 wb1 w1 vdd vdd pmos_lvt nfin=1 l=21n $ local complement of the weight
Ntoa1 toa1 vbn vss vss nmos_slvt nfin=5 l=42n $ 19 ua half tail, long for matching between units
Ntob1 tob1 vbn vss vss nmos_slvt nfin=5 l=42n $ matches the other half
rdego1 toa1 tob1 {6k*res_scale} $ linear over the tree's swing, so the edges add and do not clip
Ntea1 tea1 vbn vss vss nmos_slvt nfin=5 l=42n $ 19 ua half tail, long for matching between units
Nteb1 teb1 vbn vss vss nmos_slvt nfin=5 l=42n $ matches the other half
rdege1 tea1 teb1 {6k*res_scale} $ linear over the tree's swing, so the edges add and do not clip
No11 do11 op toa1 vss nmos_lvt nfin=2 l=21n $ odd pair, never switched off
No21 do21 on tob1 vss nmos_lvt nfin=2 l=21n $ matches the odd pair
Ne11 de11 ep tea1 vss nmos_lvt nfin=2 l=21n $ even pair, same load as odd
Ne21 de21 en teb1 vss nmos_lvt nfin=2 l=21n $ matches the even pair
Nco11 outn w1 do11 vss nmos_slvt nfin=4 l=21n $ common-gate switch, headroom as in mux2
Nco21 outp w1 do21 vss nmos_slvt nfin=4 l=21n $ matches the odd switch
Nko11 dumpn wb1 do11 vss nmos_slvt nfin=4 l=21n $ same as the output switch
Nko21 dumpp wb1 do21 vss nmos_slvt nfin=4 l=21n $ same as the output switch
Nce11 outn wb1 de11 vss nmos_slvt nfin=4 l=21n $ matches the odd switch
Nce21 outp wb1 de21 vss nmos_slvt nfin=4 l=21n $ matches the odd switch
Nke11 dumpn w1 de11 vss nmos_slvt nfin=4 l=21n $ same as the output switch
Nke21 dumpp w1 de21 vss nmos_slvt nfin=4 l=21n $ same as the output switch

* unit 2
Nwn2 wb2 w2 vss vss nmos_lvt nfin=1 l=21n $ local complement of the weight
Nwp2 wb2 w2 vdd vdd pmos_lvt nfin=1 l=21n $ local complement of the weight
Ntoa2 toa2 vbn vss vss nmos_slvt nfin=5 l=42n $ 19 ua half tail, long for matching between units
Ntob2 tob2 vbn vss vss nmos_slvt nfin=5 l=42n $ matches the other half
rdego2 toa2 tob2 {6k*res_scale} $ linear over the tree's swing, so the edges add and do not clip
Ntea2 tea2 vbn vss vss nmos_slvt nfin=5 l=42n $ 19 ua half tail, long for matching between units
Nteb2 teb2 vbn vss vss nmos_slvt nfin=5 l=42n $ matches the other half
rdege2 tea2 teb2 {6k*res_scale} $ linear over the tree's swing, so the edges add and do not clip
No12 do12 op toa2 vss nmos_lvt nfin=2 l=21n $ odd pair, never switched off
No22 do22 on tob2 vss nmos_lvt nfin=2 l=21n $ matches the odd pair
Ne12 de12 ep tea2 vss nmos_lvt nfin=2 l=21n $ even pair, same load as odd
Ne22 de22 en teb2 vss nmos_lvt nfin=2 l=21n $ matches the even pair
Nco12 outn w2 do12 vss nmos_slvt nfin=4 l=21n $ common-gate switch, headroom as in mux2
Nco22 outp w2 do22 vss nmos_slvt nfin=4 l=21n $ matches the odd switch
Nko12 dumpn wb2 do12 vss nmos_slvt nfin=4 l=21n $ same as the output switch
Nko22 dumpp wb2 do22 vss nmos_slvt nfin=4 l=21n $ same as the output switch
Nce12 outn wb2 de12 vss nmos_slvt nfin=4 l=21n $ matches the odd switch
Nce22 outp wb2 de22 vss nmos_slvt nfin=4 l=21n $ matches the odd switch
Nke12 dumpn w2 de12 vss nmos_slvt nfin=4 l=21n $ same as the output switch
Nke22 dumpp w2 de22 vss nmos_slvt nfin=4 l=21n $ same as the output switch

* unit 3
Nwn3 wb3 w3 vss vss nmos_lvt nfin=1 l=21n $ local complement of the weight
Nwp3 wb3 w3 vdd vdd pmos_lvt nfin=1 l=21n $ local complement of the weight
Ntoa3 toa3 vbn vss vss nmos_slvt nfin=5 l=42n $ 19 ua half tail, long for matching between units
Ntob3 tob3 vbn vss vss nmos_slvt nfin=5 l=42n $ matches the other half
rdego3 toa3 tob3 {6k*res_scale} $ linear over the tree's swing, so the edges add and do not clip
Ntea3 tea3 vbn vss vss nmos_slvt nfin=5 l=42n $ 19 ua half tail, long for matching between units
Nteb3 teb3 vbn vss vss nmos_slvt nfin=5 l=42n $ matches the other half
rdege3 tea3 teb3 {6k*res_scale} $ linear over the tree's swing, so the edges add and do not clip
No13 do13 op toa3 vss nmos_lvt nfin=2 l=21n $ odd pair, never switched off
No23 do23 on tob3 vss nmos_lvt nfin=2 l=21n $ matches the odd pair
Ne13 de13 ep tea3 vss nmos_lvt nfin=2 l=21n $ even pair, same load as odd
Ne23 de23 en teb3 vss nmos_lvt nfin=2 l=21n $ matches the even pair
Nco13 outn w3 do13 vss nmos_slvt nfin=4 l=21n $ common-gate switch, headroom as in mux2
Nco23 outp w3 do23 vss nmos_slvt nfin=4 l=21n $ matches the odd switch
Nko13 dumpn wb3 do13 vss nmos_slvt nfin=4 l=21n $ same as the output switch
Nko23 dumpp wb3 do23 vss nmos_slvt nfin=4 l=21n $ same as the output switch
Nce13 outn wb3 de13 vss nmos_slvt nfin=4 l=21n $ matches the odd switch
Nce23 outp wb3 de23 vss nmos_slvt nfin=4 l=21n $ matches the odd switch
Nke13 dumpn w3 de13 vss nmos_slvt nfin=4 l=21n $ same as the output switch
Nke23 dumpp w3 de23 vss nmos_slvt nfin=4 l=21n $ same as the output switch

* unit 4
Nwn4 wb4 w4 vss vss nmos_lvt nfin=1 l=21n $ local complement of the weight
Nwp4 wb4 w4 vdd vdd pmos_lvt nfin=1 l=21n $ local complement of the weight
Ntoa4 toa4 vbn vss vss nmos_slvt nfin=5 l=42n $ 19 ua half tail, long for matching between units
Ntob4 tob4 vbn vss vss nmos_slvt nfin=5 l=42n $ matches the other half
rdego4 toa4 tob4 {6k*res_scale} $ linear over the tree's swing, so the edges add and do not clip
Ntea4 tea4 vbn vss vss nmos_slvt nfin=5 l=42n $ 19 ua half tail, long for matching between units
Nteb4 teb4 vbn vss vss nmos_slvt nfin=5 l=42n $ matches the other half
rdege4 tea4 teb4 {6k*res_scale} $ linear over the tree's swing, so the edges add and do not clip
No14 do14 op toa4 vss nmos_lvt nfin=2 l=21n $ odd pair, never switched off
No24 do24 on tob4 vss nmos_lvt nfin=2 l=21n $ matches the odd pair
Ne14 de14 ep tea4 vss nmos_lvt nfin=2 l=21n $ even pair, same load as odd
Ne24 de24 en teb4 vss nmos_lvt nfin=2 l=21n $ matches the even pair
Nco14 outn w4 do14 vss nmos_slvt nfin=4 l=21n $ common-gate switch, headroom as in mux2
Nco24 outp w4 do24 vss nmos_slvt nfin=4 l=21n $ matches the odd switch
Nko14 dumpn wb4 do14 vss nmos_slvt nfin=4 l=21n $ same as the output switch
Nko24 dumpp wb4 do24 vss nmos_slvt nfin=4 l=21n $ same as the output switch
Nce14 outn wb4 de14 vss nmos_slvt nfin=4 l=21n $ matches the odd switch
Nce24 outp wb4 de24 vss nmos_slvt nfin=4 l=21n $ matches the odd switch
Nke14 dumpn w4 de14 vss nmos_slvt nfin=4 l=21n $ same as the output switch
Nke24 dumpp w4 de24 vss nmos_slvt nfin=4 l=21n $ same as the output switch

* unit 5
Nwn5 wb5 w5 vss vss nmos_lvt nfin=1 l=21n $ local complement of the weight
Nwp5 wb5 w5 vdd vdd pmos_lvt nfin=1 l=21n $ local complement of the weight
Ntoa5 toa5 vbn vss vss nmos_slvt nfin=5 l=42n $ 19 ua half tail, long for matching between units
Ntob5 tob5 vbn vss vss nmos_slvt nfin=5 l=42n $ matches the other half
rdego5 toa5 tob5 {6k*res_scale} $ linear over the tree's swing, so the edges add and do not clip
Ntea5 tea5 vbn vss vss nmos_slvt nfin=5 l=42n $ 19 ua half tail, long for matching between units
Nteb5 teb5 vbn vss vss nmos_slvt nfin=5 l=42n $ matches the other half
rdege5 tea5 teb5 {6k*res_scale} $ linear over the tree's swing, so the edges add and do not clip
No15 do15 op toa5 vss nmos_lvt nfin=2 l=21n $ odd pair, never switched off
No25 do25 on tob5 vss nmos_lvt nfin=2 l=21n $ matches the odd pair
Ne15 de15 ep tea5 vss nmos_lvt nfin=2 l=21n $ even pair, same load as odd
Ne25 de25 en teb5 vss nmos_lvt nfin=2 l=21n $ matches the even pair
Nco15 outn w5 do15 vss nmos_slvt nfin=4 l=21n $ common-gate switch, headroom as in mux2
Nco25 outp w5 do25 vss nmos_slvt nfin=4 l=21n $ matches the odd switch
Nko15 dumpn wb5 do15 vss nmos_slvt nfin=4 l=21n $ same as the output switch
Nko25 dumpp wb5 do25 vss nmos_slvt nfin=4 l=21n $ same as the output switch
Nce15 outn wb5 de15 vss nmos_slvt nfin=4 l=21n $ matches the odd switch
Nce25 outp wb5 de25 vss nmos_slvt nfin=4 l=21n $ matches the odd switch
Nke15 dumpn w5 de15 vss nmos_slvt nfin=4 l=21n $ same as the output switch
Nke25 dumpp w5 de25 vss nmos_slvt nfin=4 l=21n $ same as the output switch

* unit 6
Nwn6 wb6 w6 vss vss nmos_lvt nfin=1 l=21n $ local complement of the weight
Nwp6 wb6 w6 vdd vdd pmos_lvt nfin=1 l=21n $ local complement of the weight
Ntoa6 toa6 vbn vss vss nmos_slvt nfin=5 l=42n $ 19 ua half tail, long for matching between units
Ntob6 tob6 vbn vss vss nmos_slvt nfin=5 l=42n $ matches the other half
rdego6 toa6 tob6 {6k*res_scale} $ linear over the tree's swing, so the edges add and do not clip
Ntea6 tea6 vbn vss vss nmos_slvt nfin=5 l=42n $ 19 ua half tail, long for matching between units
Nteb6 teb6 vbn vss vss nmos_slvt nfin=5 l=42n $ matches the other half
rdege6 tea6 teb6 {6k*res_scale} $ linear over the tree's swing, so the edges add and do not clip
No16 do16 op toa6 vss nmos_lvt nfin=2 l=21n $ odd pair, never switched off
No26 do26 on tob6 vss nmos_lvt nfin=2 l=21n $ matches the odd pair
Ne16 de16 ep tea6 vss nmos_lvt nfin=2 l=21n $ even pair, same load as odd
Ne26 de26 en teb6 vss nmos_lvt nfin=2 l=21n $ matches the even pair
Nco16 outn w6 do16 vss nmos_slvt nfin=4 l=21n $ common-gate switch, headroom as in mux2
Nco26 outp w6 do26 vss nmos_slvt nfin=4 l=21n $ matches the odd switch
Nko16 dumpn wb6 do16 vss nmos_slvt nfin=4 l=21n $ same as the output switch
Nko26 dumpp wb6 do26 vss nmos_slvt nfin=4 l=21n $ same as the output switch
Nce16 outn wb6 de16 vss nmos_slvt nfin=4 l=21n $ matches the odd switch
Nce26 outp wb6 de26 vss nmos_slvt nfin=4 l=21n $ matches the odd switch
Nke16 dumpn w6 de16 vss nmos_slvt nfin=4 l=21n $ same as the output switch
Nke26 dumpp w6 de26 vss nmos_slvt nfin=4 l=21n $ same as the output switch

* unit 7
Nwn7 wb7 w7 vss vss nmos_lvt nfin=1 l=21n $ local complement of the weight
Nwp7 wb7 w7 vdd vdd pmos_lvt nfin=1 l=21n $ local complement of the weight
Ntoa7 toa7 vbn vss vss nmos_slvt nfin=5 l=42n $ 19 ua half tail, long for matching between units
Ntob7 tob7 vbn vss vss nmos_slvt nfin=5 l=42n $ matches the other half
rdego7 toa7 tob7 {6k*res_scale} $ linear over the tree's swing, so the edges add and do not clip
Ntea7 tea7 vbn vss vss nmos_slvt nfin=5 l=42n $ 19 ua half tail, long for matching between units
Nteb7 teb7 vbn vss vss nmos_slvt nfin=5 l=42n $ matches the other half
rdege7 tea7 teb7 {6k*res_scale} $ linear over the tree's swing, so the edges add and do not clip
No17 do17 op toa7 vss nmos_lvt nfin=2 l=21n $ odd pair, never switched off
No27 do27 on tob7 vss nmos_lvt nfin=2 l=21n $ matches the odd pair
Ne17 de17 ep tea7 vss nmos_lvt nfin=2 l=21n $ even pair, same load as odd
Ne27 de27 en teb7 vss nmos_lvt nfin=2 l=21n $ matches the even pair
Nco17 outn w7 do17 vss nmos_slvt nfin=4 l=21n $ common-gate switch, headroom as in mux2
Nco27 outp w7 do27 vss nmos_slvt nfin=4 l=21n $ matches the odd switch
Nko17 dumpn wb7 do17 vss nmos_slvt nfin=4 l=21n $ same as the output switch
Nko27 dumpp wb7 do27 vss nmos_slvt nfin=4 l=21n $ same as the output switch
Nce17 outn wb7 de17 vss nmos_slvt nfin=4 l=21n $ matches the odd switch
Nce27 outp wb7 de27 vss nmos_slvt nfin=4 l=21n $ matches the odd switch
Nke17 dumpn w7 de17 vss nmos_slvt nfin=4 l=21n $ same as the output switch
Nke27 dumpp w7 de27 vss nmos_slvt nfin=4 l=21n $ same as the output switch

cw_vbn vbn vss {0.15f*wire_scale*cap_scale}
cw_dumpp dumpp vss {0.15f*wire_scale*cap_scale}
cw_dumpn dumpn vss {0.15f*wire_scale*cap_scale}
cw_wb0 wb0 vss {0.15f*wire_scale*cap_scale}
cw_toa0 toa0 vss {0.15f*wire_scale*cap_scale}
cw_tob0 tob0 vss {0.15f*wire_scale*cap_scale}
cw_tea0 tea0 vss {0.15f*wire_scale*cap_scale}
cw_teb0 teb0 vss {0.15f*wire_scale*cap_scale}
cw_do10 do10 vss {0.15f*wire_scale*cap_scale}
cw_do20 do20 vss {0.15f*wire_scale*cap_scale}
cw_de10 de10 vss {0.15f*wire_scale*cap_scale}
cw_de20 de20 vss {0.15f*wire_scale*cap_scale}
cw_wb1 wb1 vss {0.15f*wire_scale*cap_scale}
cw_toa1 toa1 vss {0.15f*wire_scale*cap_scale}
cw_tob1 tob1 vss {0.15f*wire_scale*cap_scale}
cw_tea1 tea1 vss {0.15f*wire_scale*cap_scale}
cw_teb1 teb1 vss {0.15f*wire_scale*cap_scale}
cw_do11 do11 vss {0.15f*wire_scale*cap_scale}
cw_do21 do21 vss {0.15f*wire_scale*cap_scale}
cw_de11 de11 vss {0.15f*wire_scale*cap_scale}
cw_de21 de21 vss {0.15f*wire_scale*cap_scale}
cw_wb2 wb2 vss {0.15f*wire_scale*cap_scale}
cw_toa2 toa2 vss {0.15f*wire_scale*cap_scale}
cw_tob2 tob2 vss {0.15f*wire_scale*cap_scale}
cw_tea2 tea2 vss {0.15f*wire_scale*cap_scale}
cw_teb2 teb2 vss {0.15f*wire_scale*cap_scale}
cw_do12 do12 vss {0.15f*wire_scale*cap_scale}
cw_do22 do22 vss {0.15f*wire_scale*cap_scale}
cw_de12 de12 vss {0.15f*wire_scale*cap_scale}
cw_de22 de22 vss {0.15f*wire_scale*cap_scale}
cw_wb3 wb3 vss {0.15f*wire_scale*cap_scale}
cw_toa3 toa3 vss {0.15f*wire_scale*cap_scale}
cw_tob3 tob3 vss {0.15f*wire_scale*cap_scale}
cw_tea3 tea3 vss {0.15f*wire_scale*cap_scale}
cw_teb3 teb3 vss {0.15f*wire_scale*cap_scale}
cw_do13 do13 vss {0.15f*wire_scale*cap_scale}
cw_do23 do23 vss {0.15f*wire_scale*cap_scale}
cw_de13 de13 vss {0.15f*wire_scale*cap_scale}
cw_de23 de23 vss {0.15f*wire_scale*cap_scale}
cw_wb4 wb4 vss {0.15f*wire_scale*cap_scale}
cw_toa4 toa4 vss {0.15f*wire_scale*cap_scale}
cw_tob4 tob4 vss {0.15f*wire_scale*cap_scale}
cw_tea4 tea4 vss {0.15f*wire_scale*cap_scale}
cw_teb4 teb4 vss {0.15f*wire_scale*cap_scale}
cw_do14 do14 vss {0.15f*wire_scale*cap_scale}
cw_do24 do24 vss {0.15f*wire_scale*cap_scale}
cw_de14 de14 vss {0.15f*wire_scale*cap_scale}
cw_de24 de24 vss {0.15f*wire_scale*cap_scale}
cw_wb5 wb5 vss {0.15f*wire_scale*cap_scale}
cw_toa5 toa5 vss {0.15f*wire_scale*cap_scale}
cw_tob5 tob5 vss {0.15f*wire_scale*cap_scale}
cw_tea5 tea5 vss {0.15f*wire_scale*cap_scale}
cw_teb5 teb5 vss {0.15f*wire_scale*cap_scale}
cw_do15 do15 vss {0.15f*wire_scale*cap_scale}
cw_do25 do25 vss {0.15f*wire_scale*cap_scale}
cw_de15 de15 vss {0.15f*wire_scale*cap_scale}
cw_de25 de25 vss {0.15f*wire_scale*cap_scale}
cw_wb6 wb6 vss {0.15f*wire_scale*cap_scale}
cw_toa6 toa6 vss {0.15f*wire_scale*cap_scale}
cw_tob6 tob6 vss {0.15f*wire_scale*cap_scale}
cw_tea6 tea6 vss {0.15f*wire_scale*cap_scale}
cw_teb6 teb6 vss {0.15f*wire_scale*cap_scale}
cw_do16 do16 vss {0.15f*wire_scale*cap_scale}
cw_do26 do26 vss {0.15f*wire_scale*cap_scale}
cw_de16 de16 vss {0.15f*wire_scale*cap_scale}
cw_de26 de26 vss {0.15f*wire_scale*cap_scale}
cw_wb7 wb7 vss {0.15f*wire_scale*cap_scale}
cw_toa7 toa7 vss {0.15f*wire_scale*cap_scale}
cw_tob7 tob7 vss {0.15f*wire_scale*cap_scale}
cw_tea7 tea7 vss {0.15f*wire_scale*cap_scale}
cw_teb7 teb7 vss {0.15f*wire_scale*cap_scale}
cw_do17 do17 vss {0.15f*wire_scale*cap_scale}
cw_do27 do27 vss {0.15f*wire_scale*cap_scale}
cw_de17 de17 vss {0.15f*wire_scale*cap_scale}
cw_de27 de27 vss {0.15f*wire_scale*cap_scale}
.ends interpolator
