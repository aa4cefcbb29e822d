* blocks of the strobe path, each with its input held through a noiseless driver resistance and loaded by its
* next stage, for .noise at the levels the input passes through in a cycle; bias lines held at the path's levels
.include header.spice
.include cells.spice
.param vbnlevel=0.3 vbplevel=0.3 vcm=0.35 vd=0
.param band1=0 band2=0 band3=0 band4=0 band5=0
.param cmrx=0.55 cmcell=0.55 cmhigh=0.55 cmpair=0.55 cmpolarity=0.55 cminterp=0.55 cmbuffer=0.55

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vbn vbn 0 {vbnlevel}
vbp vbp 0 {vbplevel}
vbt1 bt1 0 {band1*vdd}
vbt2 bt2 0 {band2*vdd}
vbt3 bt3 0 {band3*vdd}
vbt4 bt4 0 {band4*vdd}
vbt5 bt5 0 {band5*vdd}
* idle inputs of detectors and muxes sit at one cml state
vsidep sidep 0 {cmcell+0.15}
vsiden siden 0 {cmcell-0.15}

* receiver, held from the clock driver
vurx rxsp 0 {cmrx}
brxn rxsn 0 v=2*cmrx-v(rxsp)
rrxp rxsp rxip r=1k noisy=0
rrxn rxsn rxin r=1k noisy=0
xrx rxip rxin rxop rxon vbn vbp bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
cw_rxop rxop 0 {1f*wire_scale*cap_scale}
cw_rxon rxon 0 {1f*wire_scale*cap_scale}
xrxa rxop rxon sidep siden rxxap rxxan vdd 0 xor_detector
xrxb sidep siden rxop rxon rxxbp rxxbn vdd 0 xor_detector
xrxc rxop rxon rxcp rxcn vdd 0 cml_to_cmos
xrxm rxop rxon vdd vdd high 0 rxmp rxmn vdd 0 mux2
xrxs rxop rxon rxnp rxnn vbn vbp bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
cw_rxnp rxnp 0 {1f*wire_scale*cap_scale}
cw_rxnn rxnn 0 {1f*wire_scale*cap_scale}
irx rxon rxop dc 0 ac 1

* line stage, held from a tap
vucell cellsp 0 {cmcell}
bcelln cellsn 0 v=2*cmcell-v(cellsp)
rcellp cellsp cellip r=1k noisy=0
rcelln cellsn cellin r=1k noisy=0
xcell cellip cellin cellop cellon vbn vbp bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
cw_cellop cellop 0 {1f*wire_scale*cap_scale}
cw_cellon cellon 0 {1f*wire_scale*cap_scale}
xcella cellop cellon sidep siden cellxap cellxan vdd 0 xor_detector
xcellb sidep siden cellop cellon cellxbp cellxbn vdd 0 xor_detector
xcellc cellop cellon cellcp cellcn vdd 0 cml_to_cmos
xcellm cellop cellon sidep siden high 0 cellmp cellmn vdd 0 mux2
xcells cellop cellon cellnp cellnn vbn vbp bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
cw_cellnp cellnp 0 {1f*wire_scale*cap_scale}
cw_cellnn cellnn 0 {1f*wire_scale*cap_scale}
icell cellon cellop dc 0 ac 1

* first tree stage, into the second
vuhigh highsp 0 {cmhigh}
bhighn highsn 0 v=2*cmhigh-v(highsp)
rhighp highsp highip r=1k noisy=0
rhighn highsn highin r=1k noisy=0
xhigh highip highin sidep siden high 0 highop highon vdd 0 mux2
cw_highop highop 0 {1f*wire_scale*cap_scale}
cw_highon highon 0 {1f*wire_scale*cap_scale}
xhighm highop highon sidep siden high 0 highmp highmn vdd 0 mux2
ihigh highon highop dc 0 ac 1

* second tree stage, into the polarity stage
vupair pairsp 0 {cmpair}
bpairn pairsn 0 v=2*cmpair-v(pairsp)
rpairp pairsp pairip r=1k noisy=0
rpairn pairsn pairin r=1k noisy=0
xpair pairip pairin sidep siden high 0 pairop pairon vdd 0 mux2
cw_pairop pairop 0 {1f*wire_scale*cap_scale}
cw_pairon pairon 0 {1f*wire_scale*cap_scale}
xpairs pairop pairon vdd 0 edge_shaper fins=18
xpairm pairon pairop pairop pairon 0 high pairmp pairmn vdd 0 mux2
ipair pairon pairop dc 0 ac 1

* polarity stage, into the interpolator
vupolarity polaritysp 0 {cmpolarity}
bpolarityn polaritysn 0 v=2*cmpolarity-v(polaritysp)
rpolarityp polaritysp polarityip r=1k noisy=0
rpolarityn polaritysn polarityin r=1k noisy=0
xpolarity polarityin polarityip polarityip polarityin 0 high polarityop polarityon vdd 0 mux2
xpolaritys polarityop polarityon vdd 0 edge_shaper fins=22
cw_polarityop polarityop 0 {1f*wire_scale*cap_scale}
cw_polarityon polarityon 0 {1f*wire_scale*cap_scale}
xpolarityi polarityop polarityon sidep siden high high high high high high high high polaritymp polaritymn vdd 0 interpolator
ipolarity polarityon polarityop dc 0 ac 1

* interpolator, every unit on the odd input, into the output buffer
vuinterp interpsp 0 {cminterp}
binterpn interpsn 0 v=2*cminterp-v(interpsp)
rinterpp interpsp interpip r=1k noisy=0
rinterpn interpsn interpin r=1k noisy=0
xinterp interpip interpin sidep siden high high high high high high high high interpop interpon vdd 0 interpolator
cw_interpop interpop 0 {1f*wire_scale*cap_scale}
cw_interpon interpon 0 {1f*wire_scale*cap_scale}
xinterpc interpop interpon interpmp interpmn vdd 0 cml_to_cmos
iinterp interpon interpop dc 0 ac 1

* output buffer into the next stage
vubuffer buffersp 0 {cmbuffer}
bbuffern buffersn 0 v=2*cmbuffer-v(buffersp)
rbufferp buffersp bufferip r=1k noisy=0
rbuffern buffersn bufferin r=1k noisy=0
xbuffer bufferip bufferin bufferop bufferon vdd 0 cml_to_cmos
Nbufferln bufferlp bufferop 0 0 nmos_rvt nfin=2 l=21n
Nbufferlp bufferlp bufferop vdd vdd pmos_rvt nfin=2 l=21n
Nbufferlnn bufferln bufferon 0 0 nmos_rvt nfin=2 l=21n
Nbufferlnp bufferln bufferon vdd vdd pmos_rvt nfin=2 l=21n
cw_bufferlp bufferlp 0 {0.15f*wire_scale*cap_scale}
cw_bufferln bufferln 0 {0.15f*wire_scale*cap_scale}
cw_bufferop bufferop 0 {1f*wire_scale*cap_scale}
cw_bufferon bufferon 0 {1f*wire_scale*cap_scale}
ibuffer bufferin bufferip dc 0 ac 1

* bias generator at the locked control, its vbn noise referred to vcp
vcp vcp 0 dc {vcm+vd/2} ac 1
vcn vcn 0 {vcm-vd/2}
xbias vcp vcn biasvbn biasvbp biasibias vdd 0 bias_vi
Nbiaspump biasibias biasibias biasipump vdd pmos_lvt nfin=100 l=42n $ copy of the pump's input diode
Nbiaspumps biasipump 0 vdd vdd pmos_lvt nfin=100 l=21n $ copy of the pump's always-on switch
cw_biasipump biasipump 0 {0.15f*wire_scale*cap_scale}
xbiascells1 sidep siden biass1p biass1n biasvbn biasvbp bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell
xbiascells2 siden sidep biass2p biass2n biasvbn biasvbp bt1 bt2 bt3 bt4 bt5 vdd 0 delay_cell

* run
.end
