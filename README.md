# miyu-strobe

miyu-strobe is a DLL-based strobe timing generator for the DRAM PHY of an accelerator SoC, designed on the ASAP7
predictive FinFET kit at 0.7 V and -40 to 125 C. A differential clock of 1.6 to 3.2 GHz drives a line of eight
differential delay stages that is held at 180 degrees by two modified XOR detectors and one fully differential
charge pump with common-mode feedback. The line's taps and their complements give sixteen phases 22.5 degrees
apart. Two mux trees pick an adjacent odd and even phase, a 3-bit interpolator splits that interval into eight
steps, and a CML-to-CMOS buffer drives the strobe. A 7-bit code selects one of 128 positions per cycle, 2.44 ps
apart at 3.2 GHz.

```
 clk_p/n -> receiver -> tap0 -> 8 x delay_cell -> tap1 .. tap8 -> dummy delay_cell input
                          |          ^ vbn, vbp, band bt1..bt5
 xor_detector A (tap0, tap4) -+      bias_vi (reference held over supply, V-I, replica bias, pump current copy)
 xor_detector B (tap4, tap8) -+-> charge_pump (integrator, CMFB, band scale, 5-bit trim, force) -> vcp, vcn -> bias_vi
 tap0 -> cml_to_cmos -> ref_cmos -> tspc_div4 -> clk_div (fref/4) -> strobe_ctrl
 tap8 -> cml_to_cmos -> end_cmos -> phase_window (early, late) -> strobe_ctrl
 rc_start -> rc_timer (Rt Ct) -> rc_done -> strobe_ctrl
 taps 1,3,5,7 -> odd tree  (4 x mux2) --+
 taps 0,2,4,6 -> even tree (4 x mux2) --+-> interpolator (8 units) -> cml_to_cmos -> strobe_p, strobe_n
 strobe_ctrl (logic): band search, RC trim, lock and loss of lock, code update
 selects and weights -> retime_flop (falling edge of clk_div) -> trees and interpolator
```

strobe_ctrl, in rtl/, starts the loop: it searches the bands under force_slow and force_fast, times rc_timer in
reference cycles to set the kept band's pump trim, releases the pump, flags lock once the end tap has stayed inside
the phase window for LOCK_COUNT samples, and moves the code the shorter way round without a glitch. Ports and
registers are in the Architecture document.

## Results

Every block of the plan is a kit-transistor subcircuit with ideal resistors and capacitors, and the logic is
synthesisable SystemVerilog. Figures marked schematic come from ngspice on the schematic with estimated wire loads,
none from a layout. Figures marked model come from the real-number model in Verilator, fitted at its corner to
schematic block benches that the same run performs. Unless a line says otherwise, every figure comes from the
whole sign-off run of commit 623f24b in CI (`signoff run signoff/strobe.toml`), whose figures equal those of the
run of 0855cdc to the last digit, and which differs from the commit that lands only in the documents; that run reads SIGNOFF OPEN with dnl, die_static_error and retention_agreement open. Its loop runs at 3.2 GHz carry the worst mismatch
seed of the detector bench on the detectors and pump. The line and its bias are at sixteen times their first size
(attempts note Line split, attempt 3). The integrating capacitors are 250 fF, and the model and the trim table
take the open-loop step bench's held gain and lag, fitted to cycle means (attempts note Loop lag, attempt 3). tt is tt_0p70v_25c,
ss is ss_0p665v_125c and ff is ff_0p735v_m40c.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| band_low, lowest reference of the bands (GHz) | at most 1.6 | 0.840 | 0.648 | 1.20 | bands, schematic |
| band_high, highest reference of the bands (GHz) | at least 3.2 | 7.97 | 5.99 | 9.97 | bands, schematic |
| band_overlap, worst adjacent pair | at least 10% | 84% | 79% | 86% | bands, schematic |
| kept_overlap (project row), worst adjacent kept pair | at least 10% | 82% | 76% | 86% | bands, schematic |
| bandwidth, fref/bw over every band and both ends of its kept share | 20 to 60 | 28.9 to 36.4 | 33.3 to 41.0 | 30.9 to 35.8 | model |
| lock_time, reference cycles from reset release at 1.6 and 3.2 GHz | at most 1024 | 458 to 562 | 502 to 542 | 434 to 630 | model |
| drift_lock (project row), lock held after drift between the temperature and supply ends | 1 | 1 | 1 | 1 | model |
| static_phase_error, worst seed at 3.2 GHz (ps) | at most 3 | 1.15 | 2.16 | 1.02 | loop, schematic with mismatch |
| detector_offset (project row), worst of three seeds (ps) | at most 2.5 | 1.14 | 1.97 | 1.30 | detector, schematic with mismatch |
| detector_nominal (project row), without mismatch (ps) | at most 3 | 0.76 | 1.10 | 0.47 | detector, schematic |
| die_static_error (project row), end tap's rising edge, worst of three whole dies (ps) | at most 3 | 6.29 | 7.19 | 6.21 | selector, schematic with mismatch |
| lock_typical and lock_corners at 3.2 GHz, end tap error (deg) | at most 5 | 1.58 | 2.94 | 1.34 | loop, schematic with mismatch |
| lock_corners at 1.6 GHz (deg) | at most 5 | 0.99 | 1.70 | 0.54 | loop, schematic |
| lock_flag at 3.2 and 1.6 GHz | 1 | 1, 1 | 1, 1 | 1, 1 | loop, schematic with the logic |
| duty_cycle at 3.2 GHz | 47 to 53% | 50.19% | 50.21% | 50.12% | loop, schematic |
| model_agreement, settling time of the model against the transistors, 3.2 and 1.6 GHz | at most 20% | 0.3%, 1.6% | 5.6%, 5.1% | 0.8%, 5.2% | loop, model against schematic |
| retention_agreement (project row), near-lock 1 - r of the model against the transistors, 3.2 and 1.6 GHz | at most 10% | 8.9%, 2.1% | 25.8% (missed), 4.4% | 4.0%, 2.1% | loop, model against schematic |
| power at 3.2 GHz, analog and logic (mW) | at most 20 (tt) | 13.75 | 12.89 | 17.95 | loop, schematic and an OpenSTA estimate |
| random_jitter, added rms jitter 1 MHz to 1.6 GHz at 3.2 GHz (ps) | at most 4 | 0.81 | 1.56 | 0.59 | budget, estimate from .noise and charge-kick sensitivities (schematic) |
| ripple_jitter (stretch), peak-to-peak jitter at 3.2 GHz with 10 mV of 100 MHz supply ripple, code 64 (ps) | at most 3 | 1.04 | 1.78 | 0.63 | loop, schematic without mismatch |
| line_split (project row), worst crossing split of the end tap over three seeds (ps) | at most 5 | 2.37 | 2.05 | 3.00 | selector, schematic with mismatch |
| pump_first_guess, detector_first_guess, selector_first_guess and replay_steps (project rows), summing-node guess of the pump, detector and selector lock runs, and the replay's steps a period | 1, 1, 1, at most 256 | 1, 1, 1, 256 | 1, 1, 1, 256 | 1, 1, 1, 256 | model, detector and selector, schematic (CI run of 4c4aff1) |
| logic_bench, failures over 22 cases | 0 | 0 | | | logic, model |
| logic_reset, unknown outputs after reset | 0 | 0 | | | reset, Icarus |
| logic_setup, worst setup slack of the routed logic, slow library, 5% derate (ns) | at least 0 | 0.0294 | | | flow, routed layout |
| logic_hold, worst hold slack of the routed logic, fast library, 5% derate (ns) | at least 0 | 0.0187 | | | flow, routed layout |
| logic_route, violations left by the detailed router | 0 | 0 | | | flow, routed layout |

The power row is the analog supply power of the loop run (13.56 mW at tt) and the logic's power at 800 MHz (0.17 mW),
an estimate from OpenSTA on the Yosys netlist for the typical slvt library, the cells that the flow maps the logic
to, with the activity of every input port taken from the co-simulation. The loop run presets the registers, so the
register port stays idle, as it does in lock; the run of c654278 wrote three registers through it and read 0.87 mW.
Propagated from the inputs, the estimate assumes the registers toggle far more than the co-simulation shows, so it
is an upper bound for the cells, but it leaves out the clock tree and the wires, which the routed figure of the flow
bench holds. The random jitter is an
estimate, never the jitter of a noiseless transient: at tt the output buffer (0.57 ps), the trees (0.40 ps) and
the bias generator (0.31 ps) lead it, and flicker noise adds 0.01 ps. The line and its bias take most of the power:
its cells carry sixteen times their first current, about two thirds of it into the padding that keeps each band's
delay (Blocks document, Delay line).

The ripple_jitter row comes from the loop bench with ripple_v set, run by `signoff sim signoff/strobe.toml loop
--corner NAME --at fref=3.2e9 --at ripple_v=0.01 --at wire_scale=1.0` at each corner. The strobe's supply comes
from a source carrying the ripple through 0.2 ohm, with 50 pF of decoupling at the strobe's pins, and the pins saw
9.94 to 9.96 mV of ripple. The run starts at the model's lock control with code 64 preset in the logic, and holds the line
in its band and the pump at its trim until release, as in lock. From the lock flag's rise one ripple period (32
reference cycles) gives the time-interval error of the strobe's rising differential crossing against the
reference's, a 100 MHz sine over the period. One period is enough: over two periods the error repeated, and the CI
run of c654278 read 0.93, 1.71 and 0.48 ps from them, against 0.89, 1.66 and 0.48 ps from one. Code 64 takes tap0's
complement through the even tree, so the line's own delay is not in its path. Code 60, which weights tap7 and tap0's
complement equally, gave 0.82 ps at tt and 1.75 ps at ss over two periods (`benches/loop.py --corner NAME --ripple
0.01 --code 60`, run before this change), and other codes are not run. The ripple run skips the search over the
detector bench's seeds and runs without mismatch, and takes 601 to 686 CPU seconds a corner in the CI run of 3b47b59. Because the logic walks one
code a logic cycle, the bench wrapper presets the code register and the code path to the run's code, as the pump's
control is preset.

The detector bench runs the line, bias, detectors and pump with every tap load in a closed loop at 3.2 GHz, locks it,
and applies each of three named mismatch seeds from that state. At 3.2 GHz the loop bench finds the worst of those
seeds again at its own band, trim and lock control and runs the whole strobe with it. The detectors and pump were
sized for this: with the first cells the worst seed settled 4.1 to 7.4 ps from lock (attempts note Static phase
error with mismatch). The end tap's error with the worst seed stays inside the lock window, and the lock flag is
held at every corner. A whole die spreads wider than those three seeds show: the spread bench (`make spread`,
outside CI, schematic) shifts each transistor of the detectors and pump by its own sigma and gives a standard
deviation of the end tap's offset, with the line's share, of 3.66, 3.79 and 3.86 ps at tt, ss and ff, led by each
detector's pmos return chain and core reference devices and the pump's standing sources, so the die_static_error
row, the end tap's rising edge on the selector bench's whole dies, reads 6.9 to 7.9 ps against 3. One attempt at
sizing the detectors and pump for it cut that spread 2.2 to 2.6 times and met the row at tt and ss (2.70 and 2.77
ps, CI run of 75478f7), but took the model's bandwidth at tt under fref/20 and model_agreement at ss over 20%, and
was not taken (attempts note Die static error; Blocks document, Detectors and pump).

With doubled wire loads (stretch rows, ss unless marked, from the same sign-off run) the bands reach 0.645 to
5.85 GHz with at least 79% overlap, the model's fref/bw lies between 31.4 and 40.0 and its lock time between 498
and 538 cycles, the loop at 3.2 GHz with the worst seed settles 2.05 ps from lock, with an end tap error of 2.75
degrees over its last 16 cycles, the lock flag held, a duty cycle of 50.08% and 8.3% from the model's settling
time (26.8% apart in near-lock 1 - r, as without them), the power at tt is 13.94 mW, and the random jitter estimate
is 1.92 ps. DNL reaches +0.582 / -0.594 LSB and INL +1.996 / -1.875 LSB. At tt with doubled wire loads, where no row
judges it, the model's settling differs from the transistors' by 2.1% and its 1 - r by 4.3%. `make wireload SCALE=2` prints
every row at both loads side by side.

The loop bench runs at any reference from 1.6 to 3.2 GHz. Every loop row comes from the whole transistor loop,
from a preset 45 degrees out until the lock flag has held. Each loop run takes 1,004 to 1,132 CPU seconds at 3.2
GHz with the kit's wire loads, its block benches, the open-loop step and the seed search included, 1,251 to 1,304
at 1.6 GHz, 921 and 992 with doubled wire loads and 671 to 768 for the ripple runs (the CI run of 623f24b). The run
of lock_typical (1,066 s) is inside the plan's 25 CPU minutes. The model on the open-loop step bench's held gain and
lag (Blocks document, Real-number model) holds the transistors' near-lock 1 - r within 2.1 to 8.9% and their
settling within 0.3 to 5.6% at every loop run but ss at 3.2 GHz, where 1 - r lies 25.8% apart (attempts note Loop
lag). The specification's two-run form is built (`make loop FORM=two-run`) and kept out of the sign-off run,
because its short transistor run from power-up still carries the pump's release and the bias's settling, and its
retention lies 9 to 26% from the model's at tt and ss (attempts note Loop run time).

DNL and INL over 128 codes and the wrap come from the selector bench of the sign-off run (benches/selector.py),
three seeds at each corner. It locks the line, detectors and pump with a seed's mismatch on every leaf, then runs
the trees, interpolator and output buffer on the recorded taps, each select and weight driven by a select
inverter as the retime flops drive them in the strobe, and composes the codes. Over the seeds DNL reaches +0.423 /
-0.496 LSB at tt, +0.500 / -0.561 at ss and +0.459 / -0.472 at ff, and INL +1.559 / -1.836, +1.839 / -1.842 and
+1.558 / -1.886 LSB, so DNL misses at ss and INL is met, with little margin. Seed three, whose detectors and pump
hold the end tap 6.2 to 7.2 ps from lock, sets the DNL of -0.561 LSB at ss, and seed two reaches +0.5001 there
(die_static_error in signoff/pending). The line's split
(line_split, 5 ps) reaches 2.37, 2.05 and 3.00 ps, and over fifteen seeds a corner its standard deviation is 0.99
to 1.27 ps, while those dies hold the end tap with a standard deviation of 4.3 to 4.8 ps (Blocks document, Delay
line). Without mismatch the interpolator's steps bow by about +-0.2 LSB, from the tree's
edge (Blocks document, Selector; attempts note DNL). A seed takes 338 to 372 CPU seconds. The walk with the logic in
co-simulation (`make selector`, 4,961 CPU seconds at ff with seed one, commit d83c6d2, schematic, with the
first-size line) agrees with the composed bench on that die within 0.126 LSB of DNL and 0.189 LSB of INL code by
code, and within 0.045 and 0.054 LSB over codes 0 to 56, against the 0.05 and 0.1 LSB that the plan asks (Blocks
document, Selector). The walk was not run again with the larger line.

The logic goes through the kit's stock OpenROAD-flow-scripts (`make flow`) on ASAP7 slvt cells, synthesised at
the slow library and repaired at the slow and fast ones. The flow bench times the routed netlist with the
parasitics that the flow extracted, one library corner a session with a 5% derate early and late. The worst setup
path is the trim computation (28.2 ps at the slow library), and the worst hold check is the reset synchroniser's
release into the register block (13.0 ps at the fast library, a removal check). The routed logic takes 1.61 mW at
800 MHz and the typical library with every input but the clock at 0.1 transitions a cycle and a duty of 0.5 and
the reset held released; the loop bench's estimate gives 0.89 mW at the same activity, because it leaves out the
clock tree, the hold buffers and the wires. A flow run takes about 610 CPU seconds, 350 of them in the detailed
router. The flow figures come from `signoff sim signoff/strobe.toml flow`, and the estimate beside them from the
flow bench's own estimate step after the synthesis moved to slvt cells.

The block benches were run once at the crossings of the corners' ranges, outside CI (`make crossings`, Blocks
document, Crossings). The bands, rc_timer and pump benches meet every row there, but with the passives crossed
against the transistors the detectors' offset with mismatch misses detector_offset (3.57 and 4.46 ps), the loop at
ff with passives at 1.2 settles 5.11 ps from lock without the lock flag, and the model at ss with passives at 0.8
puts fref/bw at 62.3 to 83.4 where the transistors give 37.7. These runs used the first-size line, and none has
been run with the line at sixteen times its size. They stand in signoff/pending with the selector's linearity.

![lock transient](doc/plots/lock_tt_3.2G.png)

The plot shows the end tap's error in the loop run at tt and 3.2 GHz (`make loop CORNER=tt FREF=3.2G` on 0e8fe70,
schematic, with the same figures as the sign-off run's), with the worst seed (alder) on the detectors and pump. The
pump is held at band 0, where the line settles from power-up, until the logic releases it in band 1, trim 3, at
reference cycle 19.5. The error settles into the window within 10 cycles to its static 1.66 degrees (1.39 ps), and
the lock flag (shaded) rises after the 4 in-window samples of LOCK_COUNT and the synchroniser, at cycle 51.5, and
holds to the end of the run. The tap-to-tap delays at lock are 18.12 ps (clock input to tap0) and 19.65 to
19.73 ps.

![phase noise by source](doc/plots/phase_noise.png)

The phase noise plot comes from the budget bench at ss in the sign-off run of 0e8fe70, drawn by tools/plot_noise.py
(`make budget CORNER=ss DOC_PLOT=1` makes the same), an estimate from .noise and charge-kick sensitivities on the
schematic.

![DNL and INL](doc/plots/dnl_inl_ff.png)

The DNL and INL plot comes from the selector bench at ff, the corner of the worst INL, seeds one to three, in the
sign-off run of 0e8fe70 (schematic); the worst DNL is at ss.

### CI time

CI on a clean clone of 623f24b with an empty HOME took 3,674 s (61.2 minutes) of wall time on an 8-core machine
and exited 0, inside the plan's 75 minutes with the selector bench. Lint, synthesis, the netlist check and the
unit tests took 3.8 minutes, the sign-off rows 46.1 minutes (328 CPU minutes) and the four faults, which rerun
their rows after every row, 11.3 minutes (57 CPU minutes). Each bench runs two ngspice at a time, under signoff
too, so the rows' tail and the faults use the cores that stand idle there. On the machine of the CI run of
0855cdc, whose loop runs took 1.12 to 1.20 times the CPU time of these, the same CI would take about 71 minutes
(attempts note Sign-off run time).

| Bench | Runs | CPU minutes | Longest run (s) |
|---|---|---|---|
| loop | 11 | 184.3 | 1,304 (ff, 1.6 GHz) |
| selector | 4 | 54.6 | 841 (ff) |
| model | 4 | 39.5 | 609 (tt) |
| detector | 3 | 18.3 | 394 (ff) |
| bands | 4 | 15.0 | 235 (ss) |
| flow | 1 | 9.2 | 552 |
| budget | 4 | 6.7 | 131 (ff) |
| logic, reset | 2 | 0.2 | 12 |
| faults (model 3, detector 3, flow, logic) | 8 | 57.1 | 668 (model, ff) |

## Use

The project needs ngspice 45 with the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog, Verilator, Yosys with its
built-in read_slang, OpenSTA, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11, and `signoff`,
the project's sign-off tool (read `signoff help`). The Python packages that the benches, tools and tests import
(NumPy, Matplotlib and pytest) are pinned in requirements.txt, and make installs them before the first target that
runs Python, so `make loop CORNER=ss FREF=3.2G` or `make test` is the whole set-up on a machine with the tools above. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending.

```
make loop CORNER=ss FREF=3.2G    # block benches, the model's search, the co-simulated loop, figures and a lock plot
make loop CORNER=tt SEED=none    # the same without mismatch (SEED=alder, birch or cedar for one seed)
make loop CORNER=tt RIPPLE=0.01  # 10 mV of 100 MHz ripple on the strobe's supply from lock, pp_jitter_ps at code 64
make model                       # the logic's self-checking bench around the model, every case
make model TEST=band_fail        # one case, and what it saw (band_fail: cal_fail, the lock flag, the pump held)
make model-bench CORNER=tt       # the model fitted at a corner, bandwidth and lock time
make detector CORNER=ss          # detectors and pump on the line's own taps, nominal and three mismatch seeds
make open-loop CORNER=tt FREF=3.2G BAND=1 TRIM=3 VD=-0.16,-0.14,-0.12   # the line's bias held, the loop gain a cycle
make open-loop-step CORNER=tt FREF=3.2G BAND=1 TRIM=11   # the held control stepped by 4 mV: the held gain and the lag
make trim-table                  # TRIM_BAND_RESET and fref/bw from the committed inputs, with the table's checks
make spread CORNER=ss JOBS=8     # the end tap's offset spread: each detector and pump device at one sigma, the line's seeds
make selector-composed CORNER=ff # DNL, INL and the line's split over three seeds, the sign-off run's selector bench
make selector-composed CORNER=ss SET=wire_scale=2   # the same with doubled wire loads
make selector-lock CORNER=ff     # its first step alone: the line locked with each seed's mismatch, error and split
make selector CORNER=ff CODE=0:127   # the walk of the codes with the logic in co-simulation, the reference, and a plot
make budget CORNER=tt            # the random jitter estimate by block and source, and the phase noise plot
make wireload SCALE=2            # every row's figure and margin at 1x and doubled wire loads, side by side
make datasheet                   # doc/datasheet/datasheet.md from the last whole sign-off run, which it makes if there is none
make rtl-lint rtl-synth          # Verilator lint and Yosys synthesis of strobe_ctrl
make flow                        # the logic through the stock OpenROAD flow: routed slack, violations and power
make -j2 crossings               # bands, rc, pump and detector benches at the four crossings of the corners
make test                        # lint, synthesis, netlist check, unit tests, signoff run and the pending list
```

`make loop` writes its deck, log and waveforms to build/loop/ and the lock transient, with the lock flag shaded,
to doc/plots/lock_CORNER_FREF.png. FREF takes any reference from 1.6G to 3.2G; at 3.2G the run carries the worst
mismatch seed of the detector bench unless SEED says otherwise. With RIPPLE set, `make loop` writes to
build/loop/CORNER_FREF_rippleNmv/ and draws no lock plot. `make selector` and `make wireload` take hours of
CPU time (the attempts notes Selector run time and Loop run time), so neither runs in CI. `tools/compare_linearity.py`
sets the walk's table against the composed bench's (linearity.txt in its run folder) code by code.

## Layout

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a file: the leaf blocks and the hierarchy files delay_line, mux_tree, phase_window and strobe |
| rtl/ | strobe_ctrl, one module a file, its file list and the synthesis script |
| model/ | real-number models of the analog blocks around strobe_ctrl, for Verilator |
| benches/ | the loop, detector, budget, selector, bands, model, logic and reset benches, block benches (block/), the co-simulation wrappers (cosim/) |
| measure/ | phase error, lock error, lock flag, settling, tap delays, duty cycle, power, offsets, linearity and noise from ngspice output |
| flow/ | the logic's OpenROAD flow: configuration, constraints, run script and the report on the routed design |
| tools/ | corner headers, mismatch draws, the TRIM_BAND table fit, the logic's power estimate, the wire-load table and the plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | architecture, block results, design review table, design failures, attempts, plots |
| tests/ | unit tests, their cases and the planted faults (tests/cases/faults/) |
