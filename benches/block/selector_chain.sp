* eight line-like taps, 19.5 ps apart at 3.2 ghz, each through its own source impedance
.param period=312.5p edge=18p step={period/16}
.param source_load=1.9k source_cap=2f
vsupply vdd 0 {vdd}
vclock0 clock0 0 pulse(0 {vdd} {0*step} {edge} {edge} {period/2-edge} {period})
vclockb0 clockb0 0 pulse({vdd} 0 {0*step} {edge} {edge} {period/2-edge} {period})
xtap0 clock0 clockb0 tap0p tap0n vdd 0 selector_source
vclock1 clock1 0 pulse(0 {vdd} {1*step} {edge} {edge} {period/2-edge} {period})
vclockb1 clockb1 0 pulse({vdd} 0 {1*step} {edge} {edge} {period/2-edge} {period})
xtap1 clock1 clockb1 tap1p tap1n vdd 0 selector_source
vclock2 clock2 0 pulse(0 {vdd} {2*step} {edge} {edge} {period/2-edge} {period})
vclockb2 clockb2 0 pulse({vdd} 0 {2*step} {edge} {edge} {period/2-edge} {period})
xtap2 clock2 clockb2 tap2p tap2n vdd 0 selector_source
vclock3 clock3 0 pulse(0 {vdd} {3*step} {edge} {edge} {period/2-edge} {period})
vclockb3 clockb3 0 pulse({vdd} 0 {3*step} {edge} {edge} {period/2-edge} {period})
xtap3 clock3 clockb3 tap3p tap3n vdd 0 selector_source
vclock4 clock4 0 pulse(0 {vdd} {4*step} {edge} {edge} {period/2-edge} {period})
vclockb4 clockb4 0 pulse({vdd} 0 {4*step} {edge} {edge} {period/2-edge} {period})
xtap4 clock4 clockb4 tap4p tap4n vdd 0 selector_source
vclock5 clock5 0 pulse(0 {vdd} {5*step} {edge} {edge} {period/2-edge} {period})
vclockb5 clockb5 0 pulse({vdd} 0 {5*step} {edge} {edge} {period/2-edge} {period})
xtap5 clock5 clockb5 tap5p tap5n vdd 0 selector_source
vclock6 clock6 0 pulse(0 {vdd} {6*step} {edge} {edge} {period/2-edge} {period})
vclockb6 clockb6 0 pulse({vdd} 0 {6*step} {edge} {edge} {period/2-edge} {period})
xtap6 clock6 clockb6 tap6p tap6n vdd 0 selector_source
vclock7 clock7 0 pulse(0 {vdd} {7*step} {edge} {edge} {period/2-edge} {period})
vclockb7 clockb7 0 pulse({vdd} 0 {7*step} {edge} {edge} {period/2-edge} {period})
xtap7 clock7 clockb7 tap7p tap7n vdd 0 selector_source

* tree selects, cmos levels
vodds0 odds0 0 0
Nodds0n odds0b odds0 0 0 nmos_lvt nfin=2 l=21n
Nodds0p odds0b odds0 vdd vdd pmos_lvt nfin=2 l=21n
vodds1 odds1 0 0
Nodds1n odds1b odds1 0 0 nmos_lvt nfin=2 l=21n
Nodds1p odds1b odds1 vdd vdd pmos_lvt nfin=2 l=21n
voddpol oddpol 0 0
Noddpoln oddpolb oddpol 0 0 nmos_lvt nfin=2 l=21n
Noddpolp oddpolb oddpol vdd vdd pmos_lvt nfin=2 l=21n
vevens0 evens0 0 0
Nevens0n evens0b evens0 0 0 nmos_lvt nfin=2 l=21n
Nevens0p evens0b evens0 vdd vdd pmos_lvt nfin=2 l=21n
vevens1 evens1 0 0
Nevens1n evens1b evens1 0 0 nmos_lvt nfin=2 l=21n
Nevens1p evens1b evens1 vdd vdd pmos_lvt nfin=2 l=21n
vevenpol evenpol 0 0
Nevenpoln evenpolb evenpol 0 0 nmos_lvt nfin=2 l=21n
Nevenpolp evenpolb evenpol vdd vdd pmos_lvt nfin=2 l=21n
vddodd vddodd 0 {vdd}
vddeven vddeven 0 {vdd}
xodd tap1p tap1n tap3p tap3n tap5p tap5n tap7p tap7n odds0 odds0b odds1 odds1b oddpol oddpolb oddp oddn vddodd 0 mux_tree
xeven tap0p tap0n tap2p tap2n tap4p tap4n tap6p tap6n evens0 evens0b evens1 evens1b evenpol evenpolb evenp evenn vddeven 0 mux_tree

* weights
vw0 w0 0 0
vw1 w1 0 0
vw2 w2 0 0
vw3 w3 0 0
vw4 w4 0 0
vw5 w5 0 0
vw6 w6 0 0
vw7 w7 0 0
vddinterp vddinterp 0 {vdd}
xinterp oddp oddn evenp evenn w0 w1 w2 w3 w4 w5 w6 w7 mixp mixn vddinterp 0 interpolator

* output buffer into a strobe load
vddbuffer vddbuffer 0 {vdd}
xbuffer mixp mixn strobep stroben vddbuffer 0 cml_to_cmos
Nloadpp strobepl strobep vdd vdd pmos_rvt nfin=4 l=21n
Nloadpn strobepl strobep 0 0 nmos_rvt nfin=4 l=21n
Nloadnp strobenl stroben vdd vdd pmos_rvt nfin=4 l=21n
Nloadnn strobenl stroben 0 0 nmos_rvt nfin=4 l=21n
cloadp strobepl 0 {0.5f*cap_scale}
cloadn strobenl 0 {0.5f*cap_scale}
