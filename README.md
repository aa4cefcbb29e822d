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
 xor_detector A (tap0, tap4) -+      bias_vi (differential V-I, replica bias, pump current copy)
 xor_detector B (tap4, tap8) -+-> charge_pump (integrator, CMFB, band scale, trim, force) -> vcp, vcn -> bias_vi
 tap0 -> cml_to_cmos -> ref_cmos -> tspc_div4 -> clk_div (fref/4)
 tap8 -> cml_to_cmos -> end_cmos -> phase_window (early, late)
 taps 1,3,5,7 -> odd tree  (4 x mux2) --+
 taps 0,2,4,6 -> even tree (4 x mux2) --+-> interpolator (8 units) -> cml_to_cmos -> strobe_p, strobe_n
 selects and weights -> retime_flop (falling edge of clk_div) -> trees and interpolator
```

## Results

The first closed loop stands in transistors at the typical corner, and it locks at ss and at ff at 3.2 GHz as
well. Every block of the plan is a kit-transistor subcircuit, the resistors and capacitors are ideal, and the loop
runs with static controls in place of the logic, which is not built yet. Every figure below comes from the
schematic with estimated wire loads; none comes from a layout or from the model, which is not built yet either.
`loop` is the loop bench (benches/loop.py), run as `make loop CORNER=... FREF=...` and by `signoff run` with the
same deck, at tt_0p70v_25c unless a corner is named; the loop figures come from a whole `signoff run` of this
design on a clean clone. The block benches are described in the Blocks document.

| Row | Limit | Figure | Run |
|---|---|---|---|
| lock_typical, end tap error over the last 16 cycles | at most 5 deg | 1.00 deg, from +90.6 deg in 13 cycles | loop, 3.2 GHz, band 2 |
| lock_corners at tt, 1.6 GHz | at most 5 deg | 0.67 deg, from -39.6 deg in 11 cycles | loop, 1.6 GHz, band 4 |
| lock_corners at ss, 3.2 and 1.6 GHz | at most 5 deg | 1.90 deg from +84.0 deg; 1.53 deg from +50.7 deg | loop, bands 1 and 3 |
| lock_corners at ff, 3.2 GHz | at most 5 deg | 0.58 deg from -47.5 deg | loop, band 3 |
| lock_corners at ff, 1.6 GHz | at most 5 deg | no figure: ngspice stops 7.3 ns into the run | see signoff/pending |
| static phase error, no mismatch | (spe_ps, at most 3 ps, needs mismatch) | 0.87 ps | loop, 3.2 GHz |
| detector and pump zero offset, worst of three mismatch seeds | | 1.17 ps tt, 2.79 ps ss, 0.88 ps ff | pump bench |
| duty cycle of the strobe | 47 to 53% | 50.27% tt, 50.43% ss, 50.13% ff | loop, 3.2 GHz |
| analog power | (power_mw, at most 20 mW at tt with the logic) | 3.84 mW tt (2.83 ss, 5.37 ff) | loop, 3.2 GHz |
| band range at tt | 1.6 to 3.2 GHz at every corner | 0.72 to 6.04 GHz, overlap 70 to 75% | line tuning bench |
| band range at ss and ff | | 0.56 to 4.41 GHz, 1.14 to 8.24 GHz | line tuning bench, five control levels |
| interpolator shape DNL | (dnl, +-0.5 LSB over 128 codes) | +0.158 / -0.223 LSB | selector interpolator bench |
| lock window w | | +-4.45 ps tt, +-6.16 ps ss, +-3.47 ps ff | phase window bench |
| lock_wire2 (stretch), ss, doubled wire loads | at most 5 deg | 10.58 deg: band 1 runs short of range | loop, 3.2 GHz |

![lock transient](doc/plots/lock_tt_3.2G.png)

The loop at 3.2 GHz settles from a preset 90 degrees slow to within 1 degree in 13 reference cycles, and the
nine tap-to-tap delays at lock are 17.19 ps (clock input to tap0) and 19.56 to 19.77 ps for the eight stages.
One run takes 12 to 13 CPU minutes at 3.2 GHz and about 21 at 1.6 GHz. The rows that are not met yet, and every
part of the specification that is not built yet, are listed in signoff/pending, which `make test` prints.

## Use

The project needs ngspice 45 with the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with NumPy, Matplotlib and pytest,
and `signoff`, the project's sign-off tool (read `signoff help`). Only a run whose last line is SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending.

```
make loop CORNER=tt FREF=3.2G    # the whole loop in transistors from a preset, figures and a lock plot
make test                        # netlist check, unit tests, signoff run, and the pending list
```

`make loop` writes its deck, log and waveforms to build/loop/ and the lock transient to doc/plots/. `make bringup`
runs the loop core with chosen blocks as behavioural models (BEHAVIOURAL=delay_cell,bias_vi,...).

## Layout

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a file: the ten leaf blocks and the hierarchy files delay_line, mux_tree, phase_window and strobe |
| benches/ | the loop bench and its presets, block benches (block/), behavioural bring-up models (bringup/) |
| measure/ | phase error, lock error, tap delays, duty cycle and power from ngspice waveforms |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | block ports and results, design review table, design failures, plots |
| tests/ | unit tests and their cases |
