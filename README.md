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
schematic block benches that the same run performs. Each loop figure comes from `signoff sim signoff/strobe.toml
loop --corner NAME --at fref=F` on this design, which runs the block benches, the model's band search at that
corner and reference, and then the transistor loop with strobe_ctrl in co-simulation from the searched band and
trim, LOCK_COUNT written to 8. The bands and model figures come from `signoff sim` of those benches at each corner.
tt is tt_0p70v_25c, ss is ss_0p665v_125c and ff is ff_0p735v_m40c.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| band_low, lowest reference of the bands (GHz) | at most 1.6 | 0.884 | 0.672 | 1.29 | bands, schematic |
| band_high, highest reference of the bands (GHz) | at least 3.2 | 9.25 | 6.79 | 12.03 | bands, schematic |
| band_overlap, worst adjacent pair | at least 10% | 81% | 76% | 84% | bands, schematic |
| kept_overlap (project row), worst adjacent kept pair | at least 10% | 79% | 72% | 83% | bands, schematic |
| bandwidth, fref/bw over every band and both ends of its kept share | 20 to 60 | 30.6 to 34.9 | 33.6 to 40.1 | 28.6 to 35.8 | model |
| lock_time, reference cycles from reset release at 1.6 and 3.2 GHz | at most 1024 | 454 to 566 | 498 to 538 | 498 to 630 | model |
| drift_lock (project row), lock held after drift between the temperature and supply ends | 1 | 1 | 1 | 1 | model |
| lock_typical and lock_corners at 3.2 GHz, end tap error (deg) | at most 5 | 1.17 | 1.74 | 0.62 | loop, schematic |
| lock_corners at 1.6 GHz (deg) | at most 5 | 0.96 | 1.55 | 0.39 | loop, schematic |
| lock_flag at 3.2 and 1.6 GHz | 1 | 1, 1 | 1, 1 | 1, 1 | loop, schematic with the logic |
| duty_cycle at 3.2 GHz | 47 to 53% | 50.18% | 50.22% | 50.13% | loop, schematic |
| model_agreement, settling time of the model against the transistors, 3.2 and 1.6 GHz | at most 20% | 12.8%, 5.6% | 5.8%, 4.6% | 7.0%, 4.5% | loop, model against schematic |
| logic_bench, failures over 22 cases | 0 | 0 | | | logic, model |
| logic_reset, unknown outputs after reset | 0 | 0 | | | reset, Icarus |
| static phase error without mismatch, 3.2 GHz (ps) | (spe_ps, at most 3 with mismatch) | 1.01 | 1.51 | 0.54 | loop, schematic |
| analog power, 3.2 GHz (mW) | (power_mw, at most 20 with the logic) | 3.90 | 2.92 | 5.41 | loop, schematic |

The loop bench runs at any reference from 1.6 to 3.2 GHz: at tt and 2.5 GHz (`benches/loop.py --corner tt --fref
2.5G`) the search kept band 3, trim 6, and the loop locked to 1.18 deg with the lock flag held, 12.8% from the
model's settling time. With doubled wire loads (stretch rows, ss and 3.2 GHz) the loop locks to 1.69 deg with the
lock flag held, a duty cycle of 50.09% and 6.9% from the model. The transistor loop starts 40 to 68 degrees from
lock where the model's preset aims at 45, because the line's fitted curve and the line in the loop differ by a few
percent of the period, and at ff the pump's release moves the line about 20 degrees slower. At ff and 1.6 GHz the
preset therefore aims at -65 degrees, and the run starts 44 degrees from lock.

Each loop run takes 1655 to 1784 CPU seconds at 3.2 GHz and 2616 to 3010 at 1.6 GHz (the higher figures in the
whole sign-off run of CI, with every core busy), more than the 20 minutes of the
plan's run-time budget (signoff/pending and its attempts note). Static phase error with mismatch, power with the
logic, DNL, INL, random jitter and the logic's flow come next, and stand in signoff/pending with every other part
not built yet.

![lock transient](doc/plots/lock_tt_3.2G.png)

The plot shows the end tap's error in the loop run at tt and 3.2 GHz. The pump is held at band 0 until the logic
releases it in band 2 at reference cycle 18.5, the error settles into the window within 20 cycles, and the lock
flag (shaded) rises after the 32 samples of LOCK_COUNT and holds to the end of the run. The nine tap-to-tap delays
at lock are 17.58 ps (clock input to tap0) and 19.57 to 19.77 ps.

## Use

The project needs ngspice 45 with the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog, Verilator, Yosys with its
built-in read_slang, Python 3.11 with NumPy, Matplotlib and pytest, and `signoff`, the project's sign-off tool
(read `signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending.

```
make loop CORNER=ss FREF=3.2G    # block benches, the model's search, the co-simulated loop, figures and a lock plot
make model                       # the logic's self-checking bench around the model, every case
make model TEST=band_fail        # one case
make model-bench CORNER=tt       # the model fitted at a corner, bandwidth and lock time
make rtl-lint rtl-synth          # Verilator lint and Yosys synthesis of strobe_ctrl
make test                        # lint, synthesis, netlist check, unit tests, signoff run and the pending list
```

`make loop` writes its deck, log and waveforms to build/loop/ and the lock transient, with the lock flag shaded,
to doc/plots/lock_CORNER_FREF.png. FREF takes any reference from 1.6G to 3.2G.

## Layout

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a file: the leaf blocks and the hierarchy files delay_line, mux_tree, phase_window and strobe |
| rtl/ | strobe_ctrl, one module a file, its file list and the synthesis script |
| model/ | real-number models of the analog blocks around strobe_ctrl, for Verilator |
| benches/ | the loop, bands, model, logic and reset benches, block benches (block/), the co-simulation wrapper (cosim/) |
| measure/ | phase error, lock error, lock flag, settling, tap delays, duty cycle and power from ngspice waveforms |
| tools/ | corner headers, the TRIM_BAND table fit and the lock plot |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | architecture, block results, design review table, design failures, attempts, plots |
| tests/ | unit tests, their cases and the planted faults (tests/cases/faults/) |
