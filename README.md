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

RESULTS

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
| doc/ | datasheet, block ports, design review table, design failures, plots |
| tests/ | unit tests and their cases |
