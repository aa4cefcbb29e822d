# Blocks

Every leaf block is one subcircuit in analog/, sized with a short reason beside each device. Resistors and
capacitors are ideal and scaled by res_scale and cap_scale; every internal net of a leaf carries 0.15 fF, and every
phase bus 1 fF, both times wire_scale and cap_scale. The figures below come from the schematic, from the block
benches in benches/block/ at the corner named (tt is tt_0p70v_25c, ss is ss_0p665v_125c, ff is ff_0p735v_m40c), at
3.2 GHz unless stated.

## Ports

The leaf ports are those of the plan. The hierarchy files have these ports.

| File | Ports |
|---|---|
| delay_line | clk_p clk_n tap0p tap0n ... tap8p tap8n vbn vbp bt1 .. bt5 vdd vss |
| mux_tree | i0p i0n i1p i1n i2p i2n i3p i3n s0 s0b s1 s1b pol polb outp outn vdd vss |
| phase_window | ref refb end early late vdd vss |
| strobe | the analog top of the plan: clk_p clk_n strobe_p strobe_n clk_div early late bt1 .. bt5 trim0 .. trim3 force_slow force_fast osel0 .. osel2 esel0 .. esel2 w0 .. w7 vcp vcn vdd vss |

Changes against the plan:

- Detector B takes tap8 inverted and its outputs are swapped at the pump. It is the same comparison, but the two
  detectors then pulse in opposite halves of the cycle, so their ripple cancels and the offset that each detector
  takes from its rise and fall asymmetry cancels too (-3.65 ps with straight wiring, 0.0 ps crossed, at tt).
- The strobe holds, besides its leaves, a three-inverter clock driver that makes the falling-edge clock of the 14
  select flops (168 fins of clock input) and six inverters for the select complements of the trees.
- A dummy tspc_div4 on end_cmos_b loads the end converter as the divider loads the reference converter.
- The detector dummies on taps 1 to 7 each compare their tap with one 90 degrees away, as the real detectors do.
- phase_window keeps the unused port ref so that it takes the converter pair as it is.

## Delay line

delay_cell is a source-coupled pair (nmos_slvt, 10 fins) with symmetric loads (diode-connected pmos_slvt beside
one biased by vbp, 8 fins each) and an nmos_lvt tail (12 fins, l = 42 nm). Five capacitors a side (1.95, 2.35,
2.95, 3.7 and 4.7 fF) are switched to vss by nmos_lvt switches under bt1 to bt5. bias_vi converts vd = vcp - vcn
into the tail current through two degenerated slvt devices against a reference at vdd/2, so the current at vd = 0
does not depend on the common mode; a half-size replica cell and an amplifier set vbp so that the low level of
every cell stays at 4/7 vdd (0.400 V at tt). The swing is 0.30 V and the tap edges are 52 to 59 ps (10 to 90%).

Tuning at tt (benches/block/line.py tune), line delay tap0 to tap8 over vd from -0.35 to +0.35 V:

| Band | Delay (ps) | Ratio | fref (GHz) | K_DL slow end (ps/V) | K_DL fast end (ps/V) |
|---|---|---|---|---|---|
| 0 | 82.8 to 172.8 | 2.09 | 2.894 to 6.039 | 221 | 36 |
| 1 | 108.2 to 231.1 | 2.14 | 2.164 to 4.622 | 299 | 49 |
| 2 | 141.4 to 306.5 | 2.17 | 1.631 to 3.537 | 397 | 65 |
| 3 | 184.6 to 404.5 | 2.19 | 1.236 to 2.708 | 524 | 87 |
| 4 | 240.1 to 530.0 | 2.21 | 0.943 to 2.083 | 688 | 115 |
| 5 | 311.6 to 691.7 | 2.22 | 0.723 to 1.604 | 898 | 152 |

Adjacent bands step by 1.30 and overlap by 70 to 75%. At ss the bands reach 0.557 to 4.411 GHz (worst overlap
49%) and at ff 1.141 to 8.243 GHz (worst overlap 77%), from five control levels. At tt, 3.2 GHz lies in band 1 at
vd = -0.08 V and 1.6 GHz in band 4 near vd = 0.

The first delay_cell bench at ss and ff (line.py point, vd = 0, cap_scale of the corner) gives these delay ratios
against tt, which replace the inverter-ring ratios of 1.41 and 0.72 in the plan's delay-range budget:

| Band | tt (ps) | ss / tt | ff / tt |
|---|---|---|---|
| 0 | 106.92 | 1.309 | 0.733 |
| 1 | 141.11 | 1.374 | 0.692 |
| 2 | 185.79 | 1.420 | 0.661 |
| 3 | 244.07 | 1.451 | 0.639 |
| 4 | 318.77 | 1.473 | 0.624 |
| 5 | 415.09 | 1.489 | 0.612 |

Drift of band 1 at vd = 0, tt process (line.py point): +2.8% at -40 C, -5.6% at 125 C, +9.6% at 0.665 V and -7.7%
at 0.735 V, against 141.11 ps at 25 C and 0.7 V. The supply term comes from the reference current of bias_vi,
which is taken from a divider of vdd. At ss and -40 C band 0 is slower at vd = 0 (160.0 ps) than at the ss corner
(139.9 ps), because the bias current rises with temperature.

Tail current against vd (line.py vi, tt): 53.1, 90.3 and 124.6 uA at vd = -0.35, 0 and +0.35 V (2.35:1); ibias
copies it within 0.8%. The receiver, eight cells and the dummy draw 0.561 mW at 3.2 GHz.

## Detectors and pump

xor_detector follows Wu and Tsao (section III, Fig. 5): two 30 uA tails, each with two slvt input devices and an
output device whose gate sits at the mean of the four inputs; the four input drains join at outn, and a PMOS
source returns one tail there, so outn is the complement of outp. Its a and b ports load a tap with 0.245 fF each.

charge_pump mirrors ibias through PMOS fingers that bt1 to bt5 switch off (ratios 1, 0.751, 0.563, 0.423, 0.312 and
0.230 for bands 0 to 5) and an NMOS mirror whose trim fingers give (8 + trim)/64 of it, 15 uA at nominal. Each
detector steers one tail into the summing nodes of a fully differential integrator (a two-stage amplifier with
50 fF from vcp and vcn to the summing nodes), which holds both current outputs at one voltage. Standing PMOS
sources, biased by the summing nodes' common mode, return the mean current. force_fast routes both tails to one
side and force_slow to the other; both together switch the tails and the standing sources off.

| Figure (benches/block/pump.py) | tt | ss | ff |
|---|---|---|---|
| gain, mV/ns per ps of spacing error | 7.40 | 4.08 | 9.54 |
| zero offset, crossed detector B (ps) | -0.006 | +0.018 | -0.02 |
| summing nodes apart at vd = -0.3 / +0.3 V (mV) | +2.4 / -2.1 | +4.5 / -3.8 | +1.9 / -1.6 |
| zero offset at vd = -0.3 / +0.3 V (ps) | -0.08 / +0.08 | -0.37 / +0.39 | -0.07 / +0.06 |
| force_fast, force_slow (V/ns) | +-0.616 | +-0.481 | +-0.793 |
| hold drift (mV/ns) | 0.0025 | 0.009 | 0.001 |
| zero offset with mismatch, seeds alder, birch, cedar (ps) | +0.38, +0.32, +1.17 | +1.86, +2.79, +2.72 | +0.25, -0.11, +0.88 |
| power, pump and one detector (uW) | 237, 83 | 198, 60 | 301, 121 |

Icp/C is 0.299 V/ns at ibias 60 uA, band 0, trim 8. The pump current follows ibias as 0.692 and 1.524 of nominal at
40 and 100 uA (ideal 0.667 and 1.667), which is the tail-current copy into the pump. With trim 0 and 15 it is 0.506
and 1.393 of nominal.

## Selector

mux2 is common-gate buffered: lvt input pairs (8 fins, 56 uA each) never turn off, and slvt common-gate switches
take the selected pair to the 5.6 kohm loads. The idle pair is dumped through identical switches into a replica
load, because at 0.7 V the load has no headroom for the cancelling current of Wu and Tsao's Fig. 6a; the replica
keeps the input capacitance independent of the select (0.2833 and 0.2836 fF at tt). mux_tree is three mux2 as a 4:1
and a polarity mux2 with crossed inputs; MOS capacitors on its last two nodes shape a two-pole edge of 72 to 76 ps
for the interpolator. The interpolator has eight units of degenerated pairs, one odd and one even a unit, each
steered by its weight bit through common-gate switches. cml_to_cmos is an lvt input pair into slvt diode loads,
two current comparators for the true and complement nodes, a weak cross-coupled latch that aligns them, and 4-fin
output inverters.

| Figure (benches/block/selector_*.sp) | tt | ss | ff |
|---|---|---|---|
| cml_to_cmos duty, delay | 50.41%, 23.7 ps | 50.60%, 32.2 ps | 50.25%, 17.8 ps |
| mux2 delay, output swing | 9.79 ps, 0.316 V | 12.67 ps, 0.264 V | 7.37 ps, 0.351 V |
| mux2 feed-through of the idle input | 2.42 mV p-p | 1.17 mV p-p | 3.6 mV p-p |
| tree output edge, 10 to 90% | 72.6 ps | 75.9 ps | 73.6 ps |
| interpolator DNL over its eight steps (LSB of T/128) | +0.158 / -0.223 | +0.148 / -0.192 | +0.170 / -0.235 |
| strobe duty through trees, interpolator and buffer | 50.27% | 50.42% | 50.15% |

All 16 tree and polarity settings land on their own phase with the right sign (worst 0.053 ps from p T/16, tt).
Power at tt: 0.360 mW a tree, 0.425 mW the interpolator, 0.077 mW the output buffer. The interpolator's shape DNL is
slightly above the 0.2 LSB that the linearity budget gives it, because the tree edge is 3.7 times the phase step.

## Clocked blocks

tspc_div4 is two TSPC divide-by-2 stages with an inverter between them; a 10 Gohm bleeder from each dynamic node
gives the operating point a solution with the clock static and moves a held node by less than 1 mV in a 1.6 GHz
half cycle. retime_flop is a static master-slave flop of pass gates with inverter and pass-gate keepers.
window_delay is two slvt inverters. phase_window delays end by one window_delay and samples it on refb (early), and
delays refb by another and samples it on end (late).

| Figure (benches/block/clocked.py) | tt | ss | ff |
|---|---|---|---|
| tspc_div4 at 1.6 and 3.2 GHz, from all four start states | divides by 4 | divides by 4 | divides by 4 |
| tspc_div4 output duty | 49.28 to 49.64% | 48.84 to 49.41% | 49.55 to 49.77% |
| retime_flop clock to q | 18.7 ps | 27.3 ps | 13.2 ps |
| retime_flop setup, rising / falling data | 1.77 / 3.21 ps | 3.46 / 5.14 ps | 0.96 / 2.06 ps |
| window_delay, rising / falling | 6.62 / 6.29 ps | 8.92 / 8.49 ps | 5.21 / 4.88 ps |
| phase window edges (the lock window w) | +-4.45 ps | +-6.16 ps | +-3.47 ps |

The window is narrower than the window_delay because each flop decides a few picoseconds after its clock edge, and
centred because both flops see a rising data edge. At ss and -40 C the edges are +-4.92 ps, at ff and 125 C +-4.32
ps, and at ss with doubled wire loads +-7.56 ps.
