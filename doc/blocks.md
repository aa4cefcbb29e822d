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
| strobe | the analog top of the plan: clk_p clk_n strobe_p strobe_n clk_div early late rc_done bt1 .. bt5 trim0 .. trim4 force_slow force_fast rc_start osel0 .. osel2 esel0 .. esel2 w0 .. w7 vcp vcn vdd vss |

Changes against the plan:

- Detector B takes tap8 inverted and its outputs are swapped at the pump. It is the same comparison, but the two
  detectors then pulse in opposite halves of the cycle, so their ripple cancels and the offset that each detector
  takes from its rise and fall asymmetry cancels too (-3.65 ps with straight wiring, 0.0 ps crossed, at tt).
- clock_driver (three inverters) makes the falling-edge clock of the 14 select flops, select_inverter makes each of
  the six select complements of the trees, and edge_shaper holds the MOS capacitors that shape the trees' last two
  nodes.
- band_buffer (two inverters, a leaf that the plan does not have) drives each band bit inside delay_line, for the
  larger line's switches. The band bus carries 1 fF a bit, as a phase bus does.
- A dummy tspc_div4 on end_cmos_b loads the end converter as the divider loads the reference converter.
- The detector dummies on taps 1 to 7 each compare their tap with one 90 degrees away, as the real detectors do.
- phase_window keeps the unused port ref so that it takes the converter pair as it is.

## Delay line

delay_cell is a source-coupled pair (nmos_slvt, 160 fins) with symmetric loads (a 64-fin diode-connected pmos_slvt
beside a 192-fin one biased by vbp) and a 256-fin slvt tail (l = 42 nm). Five capacitors a side (19.98, 25.90,
34.04, 43.66 and 56.98 fF) are switched to vss by nmos_lvt switches under the band bits. Every device is sixteen
times the size first designed, because the cells' threshold offsets move a tap's rising and falling crossings
apart and the detectors, which average both, do not see it: the split at the end tap had 6.3 ps a sigma at ff at
first size, about 80% of it from the biased loads, against the 5 ps that INL needs (attempts note Line split). The
cell carries padding on each output (27.6 fF and a 324-fin nmos_lvt gate), so that its delay is that of the first
cell with fifteen more copies of a tap's outside loads. Part of the padding is a gate, because a capacitor alone
follows the passives' spread and the tap's gates do not. The padding takes most of the line's current: at tt it is
72% of a tap's load in band 0 and 20% in band 5 (a small AC deck of one tap at tt, in the review of the larger line).

bias_vi takes a reference current of 160 uA from an slvt device near its zero-temperature-coefficient point over a
2.25 kohm resistor, held by a weak-inversion follower and a long pmos mirror, so the line's currents and swing follow
the resistors and not vdd. vd = vcp - vcn steers a part of the tail current through a degenerated slvt pair on top
of a fixed part; a half-size replica cell and an amplifier set vbp so that the low level of every cell sits about
0.31 V below vdd. The bias is scaled with the cells, so vbn and vbp keep their time constants under the larger
gates. Its start-up and the pump's current copy keep their first size, so the pump's gain law is unchanged. The
steering pair's gates (384 fins a side) load the pump's integrator outputs, and the pump benches carry them.

Each band bit reaches the cells through band_buffer, two inverters inside delay_line. The ten cells put up to
1,920 fins of switch gate on a bit, which the logic's 2-fin outputs took three reference cycles to switch at ss.
The logic sees 15 fins a bit. The receiver's input is a cell's pair, 6.9 fF a leg at tt (the same review's AC deck),
which the PHY's clock driver must drive.

Line delay tap0 to tap8 against vd from -0.35 to +0.35 V, each tap loaded by its real next stages (bands bench in
the CI run of 0e8fe70, schematic):

| Band | Delay (ps) | Ratio | fref (GHz) | K_DL slow end (ps/V) | K_DL fast end (ps/V) |
|---|---|---|---|---|---|
| 0 | 62.7 to 168.9 | 2.69 | 2.960 to 7.974 | 105.2 | 17.9 |
| 1 | 78.1 to 214.6 | 2.75 | 2.330 to 6.405 | 136.3 | 22.6 |
| 2 | 99.1 to 275.4 | 2.78 | 1.815 to 5.045 | 176.1 | 29.0 |
| 3 | 127.1 to 356.0 | 2.80 | 1.404 to 3.934 | 228.4 | 37.6 |
| 4 | 163.1 to 459.8 | 2.82 | 1.088 to 3.066 | 295.0 | 48.9 |
| 5 | 210.2 to 595.4 | 2.83 | 0.840 to 2.379 | 381.6 | 63.7 |

Adjacent bands overlap by 83.8 to 84.5% at tt. With the lock window taken off both ends of each band (w = 4.45 ps
at tt), the kept ranges overlap by 82.4 to 83.4%. At ss the bands reach 0.648 to 5.99 GHz with ratios of 2.42 to
2.49 (worst overlap 78.6%, kept 75.8%, w = 6.16 ps), and at ff 1.20 to 9.97 GHz with ratios of 2.78 to 2.95 (worst
overlap 86.2%, kept 85.6%, w = 3.47 ps). At tt, 3.2 GHz locks in band 1 (the loop runs). The line's delay at fixed
control moves by at most 2.1% over 0.665 to 0.735 V at tt (`benches/block/line.py characterise --corner tt --vdd
0.665` and 0.735 against 0.70, on 0e8fe70, schematic), against 2.4% with the first-size line. The pump's copy ibias runs from 50 to 151 uA over vd at tt, and a cell's tail is
sixteen times it (line.py characterise).

![tuning curves at tt](plots/tuning.png)

The split's spread was taken from fifteen seeds a corner, each a whole die's mismatch on every leaf: the selector
bench's three seeds in the CI run of 0e8fe70 and twelve more from its first step alone (`benches/selector_lock.py
--corner NAME --seeds four ... fifteen`, schematic, outside CI, at 8a33707 for ff and 0e8fe70 for tt and ss, the
same line, about 150 CPU seconds a seed).

| Corner | Split mean (ps) | Split standard deviation (ps) | Worst split (ps) | End tap, mean of both edges: mean, standard deviation, range (ps) |
|---|---|---|---|---|
| tt | +0.17 | 1.06 | 2.40 | +1.83, 4.30, -4.15 to +9.12 |
| ss | +0.20 | 0.99 | 2.08 | +1.90, 4.59, -4.95 to +10.05 |
| ff | +0.16 | 1.27 | 3.00 | +2.14, 4.82, -4.80 to +11.03 |

3 sigma of the split is 3.2 to 3.8 ps, inside the 5 ps that INL needs, and the device sensitivities gave 1.58 ps a
sigma at ff. The same dies hold the end tap far from lock, which the detector bench's three seeds do not show
(Detectors and pump).

## Detectors and pump

xor_detector follows Wu and Tsao (section III, Fig. 5): two 60 uA tails, each with two slvt input devices and an
output device whose gate sits at the mean of the four inputs; the four input drains join at outn, and a PMOS
source returns one tail there, so outn is the complement of outp. A limiter stage after the core gives the pump's
steering pairs a 0.25 V swing at tt, so that they switch fully at every corner. The devices that decide a pulse
edge are sized for mismatch: the core inputs (16 fins, 42 nm) move their tap's crossing by their own offset, and the
limiter pair (64 fins) moves both edges of every pulse by its offset over the core's slope, so each is held near
0.5 ps a sigma (the attempts note Static phase error with mismatch has the split by device group).

charge_pump takes the tail copy ibias through PMOS fingers that bt1 to bt5 switch off (shares 1, 0.74, 0.55, 0.41,
0.30 and 0.22 for bands 0 to 5) and an NMOS mirror whose trim fingers give Icp = i1 (8 + trim) / 64, so that the
pump current follows the line's tail current and the band, and trim 0 to 31 spans 1:4.9. Each detector steers one
tail into the summing nodes of a fully differential integrator with 250 fF from vcp and vcn to the summing nodes;
common-mode feedback holds the summing nodes at 0.73 vdd, and the amplifier's own tail is Icp / 2, so it balances at
every band, trim and bias. force_fast and force_slow route both tails to one side; both together hold. The standing
sources (384 fins, 84 nm) and the steering pairs (48 fins, 42 nm) are sized for mismatch, because a difference
between the two standing currents is a differential pump current and moves the lock by T/4 of its share.

rc_timer charges 300 fF from vdd through 200 kohm (the same kinds as the integrating capacitors and the V-I
degeneration) and trips a 64-fin comparator at 1 - 1/e of vdd, from a divider of the same resistor kind. A 36-fin
discharge switch empties the capacitor within a logic cycle of rc_start falling. The logic counts the trip in
reference cycles and sets the trim of the kept band from that count, which cancels the spread of the passives in
the loop gain (see the Architecture document, Operation).

| Figure (block benches, as characterised inside the loop runs) | tt | ss | ff |
|---|---|---|---|
| steering gain of the pump bench's taps against the law | 1.291 | 1.385 | 1.180 |
| zero offset (ps) | 0.182 | 0.510 | 0.063 |
| force_slow, force_fast at band 0, trim 16 (V/ns) | -0.281, +0.279 | -0.229, +0.224 | -0.361, +0.361 |
| control rails vd (V) | -0.674, +0.680 | -0.597, +0.632 | -0.716, +0.716 |
| Icp / ibias, band 0, trim 0 / 8 / 16 / 31 | 0.132 / 0.263 / 0.393 / 0.633 | 0.134 / 0.266 / 0.396 / 0.635 | 0.134 / 0.266 / 0.397 / 0.641 |
| rc_timer trip (ns; R Ct of the corner is 60, 86.4, 38.4) | 62.60 | 89.19 | 40.38 |

Every column comes from the loop run at 3.2 GHz of the CI run of 53695ea (schematic, C at 250 fF), except the
zero offset and the rc_timer trip, which are from the run before C changed; the block benches do not depend on the
reference. The model no longer takes the pump bench's steering gain, but the open-loop step bench's held gain. The steering gain rose from about 1.08
when the detectors were sized for mismatch, because the wider limiter steers the pump's pairs more fully. In the
loop runs at ff, releasing the pump from hold steps vd by 30 to 55 mV towards the slow end, about 20 degrees of the
end tap, which the loop then settles; at tt there is no such step.

The open-loop bench (`make open-loop CORNER= FREF= BAND= TRIM= VD=`, benches/block/open_loop.py) runs the detector
bench's deck with the line's bias held at each control of VD and the pump's outputs free, and prints the line's
slope, the pump's slope and their product, the held gain a reference cycle near lock. Its step mode (`make
open-loop-step`, and inside the model and loop benches at their own band, trim and lock control) steps the held
control by 4 mV at four instants within the cycle, 3 cycles apart, against an unstepped run, and fits the held
gain and the lag in the model's discrete form (measure/lag.py). The fit takes the change of the pump output's mean
from one reference cycle to the next against the held control's mean over each cycle. The model holds its control
over a cycle, and in the closed loop the line's control is the pump's output, so both sides are cycle means. The
pump's output also carries a ripple of about 2 mV that a moved tap edge shifts within the cycle, and a sample at the
cycle's start takes that shift in, where the mean does not. A loop of these blocks keeps the dominant root r of that
lagged law a cycle. With C at 250 fF, from the model benches at tt, ss and ff (schematic, the step points at the
trims of the reset values {168, 114, 90, 66, 51, 45}; these are the committed trim inputs):

| Corner, fref, band, trim | held gain | steering gain of the law | lag (cycles) | lag (ns) | r of the lagged law |
|---|---|---|---|---|---|
| tt, 3.2 GHz, 1, 12 | 0.1508 | 1.130 | 0.606 | 0.189 | 0.831 |
| tt, 1.6 GHz, 4, 15 | 0.1353 | 1.184 | 0.233 | 0.146 | 0.860 |
| ss, 3.2 GHz, 1, 21 | 0.1425 | 1.175 | 1.000 | 0.312 | 0.828 |
| ss, 1.6 GHz, 3, 17 | 0.1234 | 1.099 | 0.450 | 0.281 | 0.868 |
| ff, 3.2 GHz, 2, 9 | 0.1559 | 1.087 | 0.371 | 0.116 | 0.832 |
| ff, 1.6 GHz, 5, 14 | 0.1515 | 0.983 | 0.147 | 0.092 | 0.844 |

Fitted to samples at each cycle's start, the same step runs gave lags of 0.61 to 0.76 cycles at every point, and
the model on them settled 24% faster than the transistors at tt and 1.6 GHz (attempts note Loop lag). At ss and
3.2 GHz the transistor loop keeps 0.854 of its error a cycle near lock without mismatch and 0.857 with the worst
detector seed, where the step point's lagged law keeps 0.828, and 0.858 only with no lag at all. The closed loop
there acts as a held gain about 10% under the step bench's, whose line is held by a source. The cause is not
found.

A whole die's static error is wider than the detector bench's three seeds show. Fifteen dies a corner with every
leaf mismatched (Delay line) held the end tap up to 11.03 ps from lock, with a standard deviation of 4.30 ps at tt,
4.59 ps at ss and 4.82 ps at ff (the mean of both edges), where the detector bench's worst seed read 1.35, 2.27 and
1.58 ps (CI run of 0e8fe70).

The spread bench (`make spread CORNER=`, benches/block/spread.py) measures the spread by device. On the open-loop
deck (the line, detectors and pump with every tap load, the line held at the lock control of the detector bench's
band at the detector bench's trim, 31 since C is 250 fF and 8 before), it shifts each transistor of detectors a and b and of the pump by one sigma of its own threshold,
one at a time, and reads the lock's shift from the line error and the pump's rate over cycles 2 to 5; the standard
deviation is the root sum of squares of the shifts. The line's share (delay cells, tree muxes and shapers, varied as
the selector bench varies them) comes from twelve named seeds, and the detector bench's three seeds, run on the same
deck, check the sum. Standard deviations in ps for the detectors and pump as built, and for attempt 1 of the attempts
note Die static error, which was not taken (runs of the spread bench outside CI, schematic):

| | tt as built / attempt 1 | ss as built / attempt 1 | ff as built / attempt 1 |
|---|---|---|---|
| detectors and pump | 3.59 / 1.40 | 3.74 / 1.63 | 3.76 / 1.66 |
| detectors | 3.26 / 1.11 | 3.51 / 1.38 | 3.17 / 1.11 |
| pump | 1.49 / 0.86 | 1.28 / 0.87 | 2.01 / 1.24 |
| line, twelve seeds | 0.71 / 0.75 | 0.60 / 0.62 | 0.87 / 0.97 |
| detector sources (tails, bias, pmos return) | 2.59 / 0.47 | 2.57 / 0.41 | 2.53 / 0.51 |
| detector core pairs | 1.83 / 0.87 | 2.14 / 1.08 | 1.80 / 0.88 |
| detector limiter | 0.76 / 0.49 | 1.08 / 0.74 | 0.67 / 0.45 |
| pump standing sources | 1.05 / 0.43 | 0.77 / 0.36 | 1.45 / 0.62 |
| pump steering pairs | 0.82 / 0.52 | 0.84 / 0.55 | 1.13 / 0.76 |
| pump tails | 0.56 / 0.42 | 0.52 / 0.38 | 0.62 / 0.54 |
| pump amplifier | 0.30 / 0.21 | 0.15 / 0.30 | 0.50 / 0.41 |
| pump band and trim mirror | 0.19 / 0.25 | 0.24 / 0.28 | 0.24 / 0.34 |

As built, the largest devices are each detector's pmos return chain (the copy Nmir, 1.06 to 1.15 ps a sigma at tt,
the source Nps 0.92 to 0.99 and its diode Npd 0.85 to 0.93), the core's reference devices No1 and No2 (0.70 to
0.85) and the pump's standing sources (0.74 each). The sum of the sensitivities against the detector bench's seeds
run on the same deck (ps, summed / run): +0.38 / +0.50, -1.64 / -1.74 and -0.49 / 0.00 at tt for alder, birch and
cedar; at ff cedar read -0.01 summed against +0.93 run, so the sum is a first-order figure there. On the first
design at tt, seven devices read over cycles 5 to 10 gave shifts within 10% of those over cycles 2 to 5.

The budget at each corner is the detector bench's nominal, the loop's own term of 0.15 ps, and 3 times the root sum
of squares of the detectors', pump's and line's sigmas, against the plan's 2.5 ps:

| ps | tt | ss | ff |
|---|---|---|---|
| nominal, as built (40 preset cycles, the CI run of 3b47b59) | 0.85 | 1.30 | 0.48 |
| sigma, as built | 3.66 | 3.79 | 3.86 |
| budget, as built | 11.98 | 12.82 | 12.21 |
| nominal, attempt 1 (40 preset cycles) | 0.73 | 1.11 | 0.40 |
| sigma, attempt 1 | 1.59 | 1.74 | 1.93 |
| budget, attempt 1 | 5.65 | 6.48 | 6.34 |

Two limits of these figures: the kit models no mismatch of resistors, so degeneration and loads count as exact; and
the kit's model cards are fitted at 21 nm, so long sources rest on the model's length scaling. The detectors and pump
as built are not sized for this spread (die_static_error in signoff/pending). Attempt 1 met die_static_error at tt
and ss in CI, but slowed the closed loop at ss and moved the model's bandwidth at tt below fref/20, and was not
taken (attempts note Die static error).

## Real-number model

model/ holds a SystemVerilog real-number model of each analog block (line per band, bias and V-I, detectors, pump
with band, trim, force and hold, phase window, divider, trees and interpolator) around the unchanged logic, run in
Verilator. Its parameters are fitted at the bench's own corner from the line, pump, rc and window benches that the
bench runs itself; none is committed. The band that the search keeps is characterised at every 24th of the tuning
range (29 mV), since a shape-preserving cubic through the 117 mV levels of the other bands gave up to a quarter
more gain than the line has 50 mV to the slow side of lock. The open-loop step bench gives the model the held gain and the lag at the
band, trim and lock control that the model's search keeps at 1.6 and 3.2 GHz (Detectors and pump); the model's
steering gain is the held gain over the law there, its line takes its control through the lag, and both are taken
straight between the two points by period. Neither is fitted to a closed loop. Retention, everywhere in the
project, is the dominant root of the lagged law fitted to a settling from a consistent start (measure/lag.py): the
model bench's bandwidth reads it from a small step of the model, and the loop bench from 20 degrees of the final
error down to 0.05. The model bench prints, at each corner, fref/bw of every band at both ends of its kept share
with 1 - r at 0.9 and 1.1 of the lag beside it. With C at 250 fF and the committed reset values (the model benches
of the CI run of 0855cdc, fitted to schematic block benches):

| Corner | fref/bw, every band at both ends of its kept share | lock_cycles at 1.6 and 3.2 GHz | drift_lock | CPU (s) |
|---|---|---|---|---|
| tt | 28.9 to 36.4 | 562, 458 | 1 | 649 |
| ss | 33.3 to 41.0 | 502, 542 | 1 | 711 |
| ff | 30.9 to 35.8 | 630, 434 | 1 | 684 |

Near 3.2 GHz 10% of lag moves 1 - r by about 1.3% (tt, band 1 at 3.2 GHz: 0.1690, and 0.1669 and 0.1712). The
step lags are short, down to 0.09 ns at ff and 1.6 GHz, so 10% of them says less there than the lag's own spread
of about 0.05 cycles as the cycle boundaries move (Design review, S4).

drift_lock is the case that calibrates at one end of temperature and supply (-40 C and 0.735 V, or 125 C and
0.665 V) and drifts to the other, with the line measured at both ends.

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

The selector walk (`make selector`, benches/selector_walk.py) runs the whole strobe in a closed loop at 3.2 GHz with
the logic in co-simulation walking the codes one step a logic cycle, in two halves from code 0 (up to 64, and down
through the wrap to 65), with threshold mismatch on the line cells, trees, interpolator, output buffer and retime
flops. DNL is each code's step against T/128 and INL each code's delay against c T/128 after the mean is removed.
Seed one at tt (band 2, trim 6), run before the detectors were sized for mismatch, gave DNL +0.403 / -0.418 LSB and
INL +1.661 / -1.870 LSB. The INL is a sawtooth of the line's rising against its falling delay: with the line's own
mismatch the end tap's rising edge locked about 5 ps early, which the detectors, averaging both edges, do not see.
The seed took 9,869 CPU seconds, so the bench runs outside CI. With the detectors sized for mismatch, seed one
gave DNL +0.487 / -0.407 LSB and INL +1.422 / -1.803 LSB at ss (band 1, trim 7, 10,460 CPU seconds), and DNL
+0.396 / -0.411 LSB and INL +1.740 / -2.336 LSB at ff (band 2, trim 1, 11,517 CPU seconds), where INL misses its
2 LSB (`--corner NAME --seeds one --jobs 2`, schematic). At ff the INL falls by about 2.6 LSB from code 4 to code 56, steps up at the polarity change of code 64 and rises again over the second half, and the
end tap's rising edge sat 7.3 to 7.9 degrees early during the sweep with the lock flag held.

These walk figures come from before the detectors and pump carried the seed. The walk is the reference for the
composed bench below.

The selector bench of the sign-off run (benches/selector.py, `make selector-composed CORNER=NAME`) composes the 128
codes for three seeds in two steps each. Band, trim and the lock control come once a corner from the line and
rc_timer benches without mismatch. The first step (benches/selector_lock.py, also `make selector-lock`) locks the
line, bias, detectors and pump at 3.2 GHz with every tap load in place (converters, dummies and both trees'
inputs), 42 cycles without mismatch from that control and then 28 cycles for each seed from the nominal lock, with
the seed's mismatch on every varied leaf (line cells, muxes, the loop's two detectors and the pump). It records the
taps of the last cycle and, over the last four, the end tap's error for rising and falling edges, their mean e and
their difference, the split S. The second step (benches/selector_replay.py) replays each tap as the Fourier series
of its recorded period (40 harmonics) and runs the trees, select inverters, interpolator and output buffer with
the same seed's mismatch on the same instance paths. Each select and weight is driven by a select_inverter, as
strong as the retime flop's output that drives it in the strobe, whose input switches in 15 ps. Each tree's eight paths (both trees at once, four cycles a state) and the interpolator's nine weights with
each tree leading (two cycles a state, three where a select moves) are judged on their last edge, and the
difference between the last two edges is the settling figure. The codes and the wrap are composed from the path
delays and, for each code, its state's delay from the leading input plus the state's share of its own input
spacing (measure/compose.py). The replay runs at 256 steps a period; a run that stops on a step too small is
repeated at 320 and then 400 steps a period, the count used is printed with the seed, and a run that stops at 400
fails the bench.

The sign-off run of commit 70e4ad9 in CI (schematic):

| Corner (band, trim) | S without mismatch, seeds one / two / three (ps) | e without mismatch, seeds one / two / three (ps) | DNL, seeds one / two / three (LSB) | INL, seeds one / two / three (LSB) | CPU a seed (s) |
|---|---|---|---|---|---|
| tt (1, 3) | +0.09; -10.40 / -3.20 / -4.47 | +0.86; +0.69 / +5.05 / +9.00 | +0.422 / -0.426, +0.495 / -0.502, +0.503 / -0.606 | +1.579 / -1.783, +1.223 / -1.208, +2.334 / -2.359 | 283 |
| ss (1, 7) | +0.19; -9.13 / -2.17 / -4.81 | +1.38; -0.54 / +4.79 / +9.40 | +0.621 / -0.396, +0.544 / -0.452, +0.563 / -0.625 | +1.256 / -1.821, +1.071 / -1.284, +2.233 / -2.207 | 275 |
| ff (2, 1) | +0.04; -12.80 / -4.67 / -4.38 | +0.52; +1.46 / +8.95 / +9.50 | +0.458 / -0.490, +0.529 / -0.657, +0.499 / -0.628 | +2.061 / -2.005, +2.035 / -1.798, +2.545 / -2.621 | 278 |
| ss, doubled wire loads (1, 7) | +0.17; -9.75 / -2.25 / -4.67 | +1.24; -0.96 / +3.91 / +9.60 | +0.843 / -0.440, +0.632 / -0.509, +0.631 / -0.640 | +1.557 / -2.119, +1.103 / -1.557, +2.196 / -2.133 | 286 |

The settling figure stays under 0.01 ps at every corner at 1x wire loads and under 0.05 ps with them doubled. Each
seed's replay ran once at 256 steps a period in 95 to 114 CPU seconds. With the selects driven by select inverters
in place of 1 kohm, every figure moved by at most 0.011 LSB from the run of 1b2cb48, whose ff column came from the
bench's log because its replay had stopped once (Design failures, Selector). Over the three seeds DNL reaches
+0.621 / -0.657 LSB and INL +2.545 / -2.621 LSB, so neither row is met at any corner, nor dnl_wire2 and inl_wire2
(+0.843 / -0.640 and +2.196 / -2.133 LSB).

Without mismatch the split stays under 0.2 ps at every corner, so the split is the cells' offset, not a systematic
asymmetry, and seed one's is 1.8 to 2.6 times the 5 ps that the linearity needs (line_split). At tt it comes from
the line cells alone (-10.36 ps with only their offsets), about half from the input pairs (-5.43 ps) and half from
the loads (-4.90 ps), with the tails and band switches under 0.1 ps. A cell at eight times its size cuts it to 3.1
to 4.4 ps but slows the bias nodes into the loop (attempts note Line split). The e of seeds two and three is the
detectors' and pump's offset on this die: at tt, seed three's detectors alone move the lock by 5.25 ps and its
pump alone by 2.07 ps, where the detector bench's own seeds move it by at most 1.42 ps (Design failures, Selector).
With seed one, whose e is small, INL follows the split; with seed three it follows e.

Without mismatch the interpolator's eight steps fall evenly across the phase interval, alike with either tree
leading (replays of the first step's nominal lock on the design of dac9438, outside the sign-off run, schematic;
at tt `benches/selector.py --seeds nominal` gave the same figures):

| Corner | Step errors, first to last (LSB) | Composed DNL (LSB) | Composed INL (LSB) |
|---|---|---|---|
| tt | +0.162 +0.154 +0.105 +0.045 -0.019 -0.086 -0.156 -0.208 | +0.167 / -0.202 | +0.208 / -0.350 |
| ss | +0.141 +0.124 +0.085 +0.038 -0.015 -0.069 -0.125 -0.176 | +0.150 / -0.193 | +0.242 / -0.319 |
| ff | +0.172 +0.166 +0.124 +0.048 -0.027 -0.108 -0.171 -0.221 | +0.184 / -0.204 | +0.218 / -0.362 |

The tree's two-pole edge crosses zero past its steepest point, so each state weighs its leading and lagging inputs
at unequal slopes. The edge's curvature over its slope at the crossing is -10.4e-3 per ps at tt, and crossings
solved from the measured tree edge alone give 88% of the pattern. Unit weights cannot cancel a bow that is the same
in both orientations with one thermometer code. With mismatch, each unit's input-pair offset adds about +-0.2 LSB
a step (attempts note DNL).

The walk at ff with seed one, on the same die as the composed bench (detectors and pump carrying the seed), gave
DNL +0.407 / -0.458 LSB and INL +2.066 / -2.049 LSB, with the end tap's rising edge 5.19 to 5.75 degrees early
during the sweep and the lock flag held (`make selector CORNER=ff SEEDS=one`, run twice with the same figures, at
commit 4e35c0c in 9,178 CPU seconds and at d83c6d2 in 4,961 on another machine, schematic). Code by code against
the composed table with the selects driven by select inverters (ff, seed one, `make selector-composed CORNER=ff`
of dac9438, `tools/compare_linearity.py`), the composed DNL differs by up to +0.126 LSB at code 64 and the INL by
up to -0.189 LSB at code 76, against the 0.05 and 0.1 LSB that the plan asks (+0.137 and -0.195 LSB with the
selects behind 1 kohm). Codes 0 to 56 agree within 0.045 LSB of DNL and 0.054 LSB of INL. From code 57 on the
INL difference swings by about +-0.17 LSB with a period of 16 codes, one tree path, and the largest DNL
differences fall at codes 64, 80, 96 and 112. The walk's end tap stays within -5.70 to -5.73 degrees at the last
edge of every code, so the lock does not move with the code, and the 5.19 degree extreme falls between codes. The
cause is not found (selector_walk_agreement in signoff/pending).

![DNL and INL at ff](plots/dnl_inl_ff.png)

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

## Crossings

The block benches were run once, outside CI, at the crossings that the corners' ranges allow: ss at -40 C (the
ss_0p665v_125c corner at -40 C), ff at 125 C and 0.665 V (ff_0p735v_m40c at 125 C and 0.665 V), and the passives
crossed against the transistors (ss with res_scale and cap_scale at 0.8, ff with both at 1.2). Every other
parameter is that of the corner named. `make -j2 crossings` runs the bands, rc, pump and detector benches at all
four and writes one log a bench under build/crossings/. Figures marked (r) come from runs that needed the
summing-node retries of the pump and detector benches (Design failures, Crossings), made on a copy that carried an
earlier form of them, in which the pump bench ran every setting of its dc law alone. The first delay line, the selector, the converter and the
window were crossed earlier (Delay line and Clocked blocks sections). Figures are from the schematic.

| Figure (limit) | ss, -40 C | ff, 125 C, 0.665 V | ss, passives 0.8 | ff, passives 1.2 |
|---|---|---|---|---|
| band_low and band_high (at most 1.6 GHz, at least 3.2 GHz) | 0.602, 6.65 GHz | 1.330, 9.11 GHz | 1.337, 8.11 GHz | 0.576, 6.13 GHz |
| band_overlap and kept_overlap, worst pair (at least 10%) | 81.3%, 80.0% | 82.2%, 81.5% | 70.8%, 67.2% | 85.3%, 84.8% |
| band ratio | 2.69 to 2.81 | 2.38 to 2.47 | 1.91 to 1.97 | 2.94 to 3.09 |
| lock window w | +-4.93 ps | +-4.52 ps | +-5.66 ps | +-3.71 ps |
| band kept at 3.2 GHz, lock control | 1, -0.043 V | 3, -0.094 V | 3, -0.074 V | 1, -0.014 V |
| rc_timer trip, and trip over Rt Ct | 89.81 ns, 1.039 | 40.20 ns, 1.047 | 40.19 ns, 1.047 | 89.60 ns, 1.037 |
| steering gain, detector and pump against the law | 1.323 (r) | 1.177 | 0.791 | 1.603 (r) |
| zero offset | +0.26 ps (r) | +0.19 ps | +0.29 ps | +0.18 ps (r) |
| force_slow, force_fast | -0.568, +0.557 V/ns (r) | -0.919, +0.915 V/ns | -0.836, +0.828 V/ns | -0.608, +0.619 V/ns (r) |
| vd over which the summing nodes stay within 5 mV | +-0.45 V (r) | +-0.45 V | +-0.42 V | +-0.45 V (r) |
| detector_nominal, no mismatch (at most 3 ps) | 0.84 ps (r) | 1.28 ps | 2.08 ps | 0.77 ps |
| detector_offset, worst of three seeds (at most 2.5 ps) | 2.43 ps, birch (r) | 2.41 ps, alder | 3.57 ps, alder (missed) | 4.46 ps, cedar (missed) |

`rc.py sweep` holds the restart after one logic cycle within 0.003% at ss and -40 C and at ff, 125 C and
0.665 V, as at its other nine points, with a trip spread of 1.019 over all eleven. The bands, rc_timer and pump
figures meet every row and stay within the spread of the sign-off corners, except the steering gain at ss with
passives at 0.8 and the line's band ratio there, which still leaves 67% of kept overlap. The RC count stays between 17 (1.6 GHz) and 72 (3.2 GHz) logic cycles, inside the 8 to 126 that the
logic accepts. The detector bench misses detector_offset with the passives crossed (Design failures, Crossings).

The whole loop ran at 3.2 GHz at two crossings, each with the worst seed of the detector bench at the loop's own
band, trim and lock control (loop bench, schematic with mismatch, (r)):

| Row (limit) | ff, 125 C, 0.665 V | ff, passives 1.2 |
|---|---|---|
| band, trim, seed applied | 3, 3, alder (+2.67 ps) | 1, 7, cedar (+5.17 ps) |
| lock_corners, end tap error (at most 5 deg) | 2.99 deg | 5.89 deg (missed) |
| lock_flag (1) | 1 | 0 (missed) |
| static_phase_error (at most 3 ps) | 2.59 ps | 5.11 ps (missed) |
| duty_cycle (47 to 53%) | 50.13% | 50.11% |
| model_agreement (at most 20%) | 18.2% | 89.6% (missed) |
| power, analog and logic (tt row only) | 6.18 mW | 5.66 mW |

At ff with passives at 1.2 the end tap settles outside the lock window, so the lock flag never rises. The model
bench at ss with passives at 0.8 gave fref/bw of 62.3 to 83.4 against the specification's 20 to 60, lock_cycles of
522 and 650 and drift_lock 1. The transistor loop of line, bias, detectors and pump there (`pump.py loopgain`,
band 3, trim 3, 3.2 GHz) keeps 0.8465 of its error a cycle, which is fref/bw = 37.7 where the model predicts 68.3
for the same band and trim (Design failures, Crossings).

With the model on the open-loop step bench's held gain and lag fitted to cycle means, the kept band at 24
divisions and C at 250 fF (commit 0855cdc), the loop at ff and 2.3 GHz, an intermediate reference (`benches/loop.py
--corner ff_0p735v_m40c --fref 2.3e9`, schematic without mismatch, band 4, trim 16), settled within 0.66 degrees
with the lock flag held, and the model's settling differed from the transistors' by 3.5% (model_agreement, at most
20%), where the model without the lag missed by 24% and the model on samples at each cycle's start by 13.7%. Near
lock the transistors kept 0.806 of their error a cycle and the model 0.813, 3.6% apart in 1 - r. At ss and -40 C the loop did not run: the pump bench's hold deck, which the model's
fit needs, found no operating point there (pump_operating_point), so model_agreement at that crossing, where the
model without the lag missed by 62%, is not recorded.
