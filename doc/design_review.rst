Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the
requirements and the plan. Each finding below names the case that fails, its severity, the fix taken into the
plan, and the test or run that covers it. A finding whose covering part is not built yet is marked pending, and
the part stands in signoff/pending.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Codes 121 to 127 (phase 15) took the even phase 16 as tap0 inverted, 180 degrees from the tap0 that is
       needed, so code 121 stepped 3.1 ps backwards and code 124 averaged two phases half a period apart.
     - serious
     - All phase arithmetic is modulo 16 and the applied code moves the shorter way round, so 127 to 0 is one step.
     - The logic bench's code_steps case (the wrap both ways) and tests/test_rtl.py (test_wrap,
       test_shorter_way_round). The selector bench's whole turn with the wrap (`make selector`, seed one at tt,
       outside CI because of its run time).
   * - 2
     - On a step across k = 0 (55 to 56) the weight and the even select changed on one clk_div edge, and a weight
       that arrived first gave a 2 LSB step the wrong way.
     - serious
     - A step into or out of k = 0 takes two logic cycles, weight first going up and select first going down, and
       the retime flops take the logic's outputs on the falling edge of clk_div.
     - The model's assertion on both edges, the logic bench's code_steps case, tests/test_rtl.py (steps into and
       out of k = 0) and the logic fault select_weight_one_edge, which the logic bench catches. The strobe's
       select flops are clocked on the falling edge of clk_div in the schematic. pending: the selector sweep.
   * - 3
     - Tap8 drove no next cell, so the last stage was 2 to 3 ps fast at 3.2 GHz and the two intervals that close
       the half period were short by that plus the static phase error.
     - serious
     - A dummy delay-cell input, mux input, detector input and converter input on tap8, and DNL and INL budgets
       that carry the static phase error.
     - The loop run logs the nine tap-to-tap delays at lock (see the README's results), and the selector bench
       (`make selector`, seed one at tt; its other seeds and corners are pending).
   * - 4
     - With the 20% capacitor spread the fastest band reached only about 3.0 GHz at ss and the slowest about
       1.71 GHz at ff.
     - serious
     - The bands at tt reach about 0.9 to 5.6 GHz and step by at most 1.35, and the first delay_cell bench at ss
       and ff replaces the ring ratios.
     - The bands bench rows band_low, band_high and band_overlap at tt, ss and ff.
   * - 5
     - With the early sample alone a band whose slow end lies 10 ps short of the lock point was kept, and the
       loop railed 6.9 degrees off while the window reported lock.
     - serious
     - The window is centred with a delay in each path, and a band is kept only if the line is late under
       force_slow and early under force_fast.
     - The logic bench's cold starts from 1.6 to 3.2 GHz, band_fail and band override cases, and the loop's
       lock_corners and lock_flag rows at 1.6 and 3.2 GHz.
   * - 6
     - With a fixed pump current the loop gain varied 5.4 times across bands and corners, more than the trim
       could take.
     - serious
     - The pump current is a copy of the cells' tail current, scaled down by the band step for each slower band,
       and the trim removes only residuals.
     - The charge pump bench (pump current against ibias, band and trim) and the model bench's bandwidth row.
   * - 7
     - With the lock near a band end (vcp - vcn about 0.2 V) the pump's output conductance moved the lock by
       (T/4) dV/V_A, 5 to 10 ps.
     - serious
     - The pump holds its outputs at fixed voltages, and the static phase error allocation is 2.5 ps.
     - The charge pump bench at both ends of the control range, and the static_phase_error row at tt, ss and ff.
   * - 8
     - The loop bench ran the whole band search in transistors, 26 to 33 minutes a corner at 1.6 GHz.
     - serious
     - MODE.enable resets to 0 and track start releases the loop from preset band, trim and control; the model
       covers the search.
     - The loop run starts in track start from the model's band, trim and preset and prints its cpu_seconds;
       the model bench covers the search and the lock time.
   * - 9
     - The lock counter could not hold the 32 samples of the lock-time budget.
     - minor
     - LOCK_COUNT is 6 bits (reset 32) and LOSS_COUNT 4 bits (reset 8).
     - The logic bench's lock_count_0 and lock_count_63 cases and tests/test_rtl.py (test_lock_count).
   * - 10
     - The loop capacitance C was ambiguous by a factor of 2.
     - minor
     - C is the capacitance that the differential current charges.
     - The charge pump bench states its integrating capacitance.
   * - 11
     - The power table counted 14 mux input pairs a tree.
     - minor
     - Each tree is three mux2 for 4:1 and one for the polarity.
     - mux_tree holds four mux2 cells.
   * - 12
     - Band override could reach a harmonic lock at 900 degrees that the window reports as good.
     - minor
     - Override goes through the same two force checks, and the datasheet states the risk.
     - The logic bench's band_override_fail case. pending: the datasheet.
   * - 13
     - Reset while locked moves both trees at once and can cut a strobe pulse.
     - minor
     - The datasheet states that the strobe is not valid while rst_n is low.
     - pending: the datasheet.
   * - 14
     - The co-simulation bridges left clk_div, early and late unloaded.
     - minor
     - Each bridge input is loaded by a transistor gate like the logic's own input.
     - The loop run's bridges in d_cosim: every bridge input is loaded by one inverter and every logic output
       reaches the strobe through one (tests/test_loop_bench.py).

Cases from the second review
----------------------------

A second review worked further cases through the plan by arithmetic. Each was checked against the design as
built; the runs named are in the blocks document.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The search keeps a band only if its longest delay exceeds T/2 + w and its shortest is below T/2 - w. With
       1.5:1 bands stepped by 1.35 every band is rejected at some reference frequencies once w exceeds 5.3% of
       T/2, for example at 3.0 GHz with w = 10 ps.
     - serious
     - Adjacent kept ranges overlap when w is at most Dmin (R - s) / 2 for a band of ratio R stepped by s. The line
       has bands of 2.09 to 2.22 at tt (1.76 to 1.82 at ss) stepped by 1.30, which allows w up to 0.23 Dmin, about
       20 ps at 3.2 GHz. The lock window measures +-4.45 ps at tt, +-6.16 ps at ss, +-3.47 ps at ff and +-7.56 ps
       at ss with doubled wire loads.
     - The bands bench's project row kept_overlap at tt, ss and ff, with the window that the bench measures. The
       bands are now 2.37 to 2.89:1 (bands bench).
   * - 16
     - Approached from short delays, the search keeps the first band whose longest delay is late, so the lock
       lies in the top 23% of that band, at least w but possibly only w from its long end. The line's delay then
       falls by up to 5.6% from 25 to 125 C and by 7.7% from 0.7 to 0.735 V, and the control saturates short of
       lock.
     - serious
     - The search must keep the band one step slower than the first late band. There the lock lies between 0.29
       and 0.64 of the band's range on a log scale, at least 24% from either end at tt, against a combined drift of
       about 15%, and the longest delay stays below one period. This is a rule for the logic.
     - The logic's search rule (tests/test_rtl.py, test_band_kept) and the model bench's project row drift_lock
       at tt, ss and ff.

Review of the first loop
------------------------

One whole sign-off run of the first loop on a clean clone was read against the plan (findings 17 to 23), and the
changed plan was read against the run times and the sequence (findings 24 to 28).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - At trim 8 and 3.2 GHz the transistor loops left 0.723 (ff), 0.73 (tt) and 0.888 (ss) of the error each
       cycle, fref/19.2 to fref/53, because G_vi / C follows the passives' spread and the detector and pump gain
       at ss was 0.55 of tt.
     - serious
     - The architecture change of finding 26: a trim per band set at start-up from an RC count, a limiter in the
       detectors for full steering, and a pump whose summing nodes are held by common-mode feedback.
     - The model bench's bandwidth row over every band and both ends of its kept share at tt, ss and ff, the pump
       bench's steering gain at tt, ss and ff, and model_agreement in the loop runs.
   * - 18
     - The loop's nominal error grows with the period (+0.87 to +2.39 ps) and the pump bench's mismatch seeds at
       ss all read positive.
     - serious
     - Find the imbalance in the loop and size the detectors and pump for mismatch. The detector bench measures
       both on the line's own taps: with the first cells the nominal offset was +0.6 to +1.8 ps and the worst of
       three seeds reached 4.1 to 7.4 ps, because the limiter, the core inputs and the pump's standing sources
       each carried about 1 ps a sigma. The detectors now run at twice the current with 16-fin 42 nm inputs and a
       64-fin limiter, and the pump's standing sources and steering pairs have four times the area: the worst
       seed settles 1.4 to 2.3 ps from lock. The nominal imbalance (tap duties, detector output means and the
       summing nodes are printed with it) is not yet found.
     - The detector bench's rows detector_offset and detector_nominal, and static_phase_error in the loop runs
       with the worst seed, at tt, ss and ff.
   * - 19
     - The loop ran only from a table of hand-chosen presets.
     - serious
     - The loop bench takes band and trim from the model's search at its own corner and reference, and its preset
       from the model's line fit; the table is gone.
     - The loop bench at tt, ss and ff, 1.6 and 3.2 GHz, and `make loop FREF=2.5G`.
   * - 20
     - At ff and 1.6 GHz the run stopped with the time step too small at clk_p, 7.3 ns in.
     - serious
     - clk_p and clk_n carry their bus wire. A node with no capacitance of its own stops the kit's models: a
       five-inverter chain at ff with a bare last node stopped at a 1.5625 ps step and ran with 0.05 fF on it.
       With the wire the run at ff and 1.6 GHz goes to lock. At steps of 3.125 ps it still stops within 0.4 ns,
       with or without a supply ramp, so 1.6 GHz runs keep the 1.5625 ps step (Design failures, Loop).
     - lock_corners and lock_flag at ff and 1.6 GHz.
   * - 21
     - The 1.6 GHz runs took 31.5 and 32.6 CPU minutes for 56 cycles at 1 ps.
     - serious
     - A step of T/200 where the kit converges (3.2 GHz), LOCK_COUNT written to 8, three register writes after
       reset, and a run that ends once the lock flag has held for 16 cycles.
     - The cpu_seconds that each loop run prints; the 20-minute bound of finding 24 is in signoff/pending with
       its attempts.
   * - 22
     - strobe.sp held the select flops' clock driver and six select inverters, and mux_tree.sp the shaping
       capacitors.
     - minor
     - Leaves clock_driver, select_inverter and edge_shaper.
     - The cell list of the sign-off configuration and of the loop bench.
   * - 23
     - At ss the bands spanned only 1.76 to 1.82:1 and the line moved 1.9% for each 1% of supply.
     - serious
     - bias_vi's reference no longer follows vdd (line delay within 2.4% over 0.665 to 0.735 V at fixed control),
       and the bands span 2.37 to 2.89:1.
     - The bands bench at tt, ss and ff and the model bench's drift_lock row at tt, ss and ff.
   * - 24
     - At 25 us per device and step, loop runs and selector seeds passed every run-time limit.
     - serious
     - T/200 where the kit converges, 20 CPU minutes a loop run with its block benches, 400 for the whole sign-off
       run.
     - The cpu_seconds of every bench and CI's own time. The loop runs exceed 20 minutes, and a selector seed
       takes about 9,900 CPU seconds, so the selector bench runs outside CI: both in signoff/pending with their
       attempts.
   * - 25
     - The lock window (+-3.47 ps at ff) lies close to the 3 ps allowed static phase error plus the window's own
       mismatch.
     - serious
     - w above the largest static phase error with mismatch plus the window's offset, below 0.23 of a band's
       shortest delay. With the detectors and pump of finding 18 the worst seed settles 1.4 to 2.3 ps from lock,
       inside the window at every corner, so w stays as it is. The window's own flops carry no mismatch in any
       run yet.
     - lock_flag in the loop runs at 3.2 GHz with the worst seed, at tt, ss and ff.
   * - 26
     - The bandwidth cure was named but not carried into the blocks, sequence, registers or lock-time budget.
     - serious
     - The RC-count trim, carried into all four in the Architecture document and reviewed (findings 29 to 35).
     - The model bench's bandwidth and lock_time rows at tt, ss and ff.
   * - 27
     - LOCK_COUNT or LOSS_COUNT of 0 set the flag at release or lost lock without end.
     - serious
     - 0 acts as 1 in both registers.
     - The logic bench's lock_count_0 and loss_count_0 cases, tests/test_rtl.py (test_lock_count,
       test_loss_count).
   * - 28
     - Track start skipped the band checks, so band 5 at ss could settle at 900 degrees.
     - minor
     - Track start is stated as a mode that skips the force checks; band override without it goes through both.
     - The logic bench's track_start, track_start_harmonic, band_override_kept and band_override_fail cases.

Review of the bandwidth change
------------------------------

An independent review of the RC-count trim read the specification, the plan before and after the change, the
earlier findings and the Blocks document, and worked cases through the change by arithmetic. No circuit was
simulated in that review. Each finding was taken into the Architecture document.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - The count does not cancel the transistor spread: with TB centred on tt, ss lands at fref/86, and band 0
       fails on rounding.
     - serious
     - Full steering as a measured condition (pump gain at ss and ff within 10% of tt), a residual budget, and
       TRIM_BAND centred on the geometric mean of the corners.
     - The model bench's fref_over_bw at every corner, band and share end; the pump bench's gain at tt, ss, ff.
   * - 30
     - Temperature drift at fixed control (14.4% at ss from 125 to -40 C) against a lock only w inside the band.
     - serious
     - The reference held over temperature, and the model's drift case.
     - The model bench's drift_lock row.
   * - 31
     - Quantisation of the count at band 5's slow end.
     - minor
     - TRIM_BAND [7:0] with >> 7; bandwidth judged over 1.6 to 3.2 GHz.
     - tests/test_rtl.py (test_rc_count_and_trim) and the model bench.
   * - 32
     - No discharge before rc_start rises again, and short counts accepted.
     - serious
     - rc_start rises 16 cycles into the search, a discharge switch within 2 ns, counts below 8 fail.
     - tests/test_rtl.py (test_rc_count_fails, test_search_after_failed_count), the rc_timer bench's discharge.
   * - 33
     - Threshold and offset of rc_timer unspecified, no rc bench.
     - minor
     - A divider of the same resistor kind, offset under 3% at 3 sigma, an rc bench at every corner.
     - benches/block/rc.py, whose count the model takes.
   * - 34
     - The bandwidth equation was off by 2, and TRIM_BAND was named as growing by the delay step.
     - minor
     - Corrected; TRIM_BAND follows the pump's band ratio and is fitted (tools/trim_table.py).
     - The model bench's bandwidth row.
   * - 35
     - MODE.band 6 and 7 unmapped; RC_COUNT reset and update unspecified.
     - minor
     - 6 and 7 act as 5; RC_COUNT resets to 0 and changes only at the end of a count.
     - tests/test_rtl.py and the reset test.

Cases from the logic's flow
---------------------------

The first flow runs of the logic raised one case against the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - The trim is computed in the cycle that keeps the band: the kept band selects TRIM_BAND, which is
       multiplied by the RC count, rounded, clamped and registered as trim. At the slow library with rvt cells
       the path takes 1.80 ns against the 1.25 ns cycle at 800 MHz.
     - serious
     - The logic is mapped to slvt cells, in the flow and in the synthesis that the loop's power estimate reads,
       which leaves 28.2 ps. A register after the product would allow rvt cells and add one logic cycle before
       release; it is not taken.
     - The flow bench's logic_setup row.

Review of the selector, the line and the crossings
--------------------------------------------------

The review of the design with its logic, model, detector, budget, flow and ripple benches raised findings 37 to 50.
Findings 44 and 48, on the run time, are taken here, and in part 41 and 49, on the model's steering gain, 42, on
flicker noise, 37 and 45, on the selector bench, and 38 and 46, on the line's split; the others stand with the
selector and crossings work in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 44
     - CI took 71 minutes of wall time on one 8-core machine and 103 on another, with loop runs of 1,400 to
       2,940 CPU seconds, 450 of them in block fits, and the four faults after every row.
     - serious
     - Four in-window samples and four held cycles in the loop runs, the line at every level only in the kept
       band, one ripple period, and two ngspice a bench under signoff, since the rows' tail and the faults leave
       cores idle. The two-run form at 1.6 GHz is built (``--form two-run``) and kept out of the sign-off run,
       because its short transistor run from power-up still carries the pump's release and the bias's settling
       (attempts note Loop run time).
     - CI's own time and the cpu_seconds of every bench (README); loop_run_time in signoff/pending with its
       attempts.
   * - 48
     - The named levers take a loop run from 2,050 to about 1,430 CPU seconds at best, and eleven loops with
       twelve selector seeds reach about 79 minutes of packing on 8 cores.
     - serious
     - As for 44. The selector's composed bench is in the sign-off run, its replay driven by select inverters
       and run once, at 275 to 286 CPU seconds a seed, and CI took 54.7 minutes with it on a machine that ran the
       loop runs in 0.61 to 0.76 of their CPU time on the earlier ones, where the same CI would take about 72 to
       88 minutes.
     - As for 44; the CI time in the README (61.2 minutes for the CI run of 623f24b).
   * - 41, 49
     - The model takes its steering gain from the pump on its own tap sources, and at ss with passives at 0.8 its
       bandwidth disagrees with the transistor loop.
     - serious
     - The open-loop bench was built: the line, detectors and pump with the line's bias held either side of lock
       and the pump's net change of vd a reference cycle at each. Fitted into the model it gave 1.19 at tt and
       3.2 GHz where the pump bench gives 1.29, and moved model_agreement there from 17.0 to 27%: the closed loop
       decays faster near lock (0.71 to 0.72 a cycle) than its held gain gives (0.78). The model keeps the pump
       bench's gain; the crossings are not run with the open loop.
     - `make open-loop` (the Blocks document, Detectors and pump); tests/test_steering.py; model_steering_gain in
       signoff/pending.
   * - 42
     - The kit's model cards carry an empty noise section, so the flicker share of the jitter budget comes from
       the simulator's default coefficients.
     - minor
     - The budget's report and the datasheet state it, with the defaults of the kit's BSIM-CMG model code, and
       the budget prints the jitter again with the flicker share ten times its default. No published FinFET
       flicker coefficient was found in the public pages and documentation searched, so the figure with one is
       not given.
     - The budget bench's report (rj_flicker_x10_ps); tests/test_budget.py; budget_flicker in signoff/pending.
   * - 37, 45
     - The selector walk costs 9,900 to 11,500 CPU seconds a seed, so dnl and inl never run in sign-off.
     - serious
     - The composed bench, benches/selector.py, runs in the sign-off run at tt, ss and ff and at ss with doubled
       wire loads, three seeds each: the line, detectors and pump locked with each seed's mismatch on every
       varied leaf and every tap load in place, the taps of the last cycle recorded; then the trees,
       interpolator and output buffer on the replayed taps (each the Fourier series of its record), each state
       judged on its last edge with the settling figure printed, and the 128 codes and the wrap composed. About
       280 CPU seconds a seed in the CI run of 70e4ad9. The walk at ff with seed one on the same die agrees on the
       extremes but differs code by code by up to 0.126 LSB of DNL and 0.189 LSB of INL, beyond the 0.05 and 0.1
       asked, while codes 0 to 56 agree within 0.045 and 0.054 LSB.
     - The selector bench's rows dnl, inl, dnl_wire2, inl_wire2 and line_split in the sign-off run;
       tests/test_compose.py, tests/test_selector_replay.py and tests/test_compare_linearity.py;
       `tools/compare_linearity.py` on the walk's table; dnl, inl and selector_walk_agreement in signoff/pending.
   * - 38, 46
     - The line's crossing split accumulates into INL.
     - serious
     - Measured at tt, ss and ff without mismatch and over the three seeds: under 0.2 ps without mismatch, -9.1
       to -12.8 ps with seed one, so it is the cells' offset and not a systematic asymmetry. The same runs show
       seed three's detectors and pump holding the lock 9 ps off. The cell and its bias at sixteen times their
       size, sized from each device's sensitivity, with padding for the outside loads and a buffer on each band
       bit, cut the worst split over the seeds to 2.40, 2.08 and 3.00 ps at tt, ss and ff.
     - The line_split row of the selector bench, met at every corner (attempts note Line split, attempt 3);
       die_static_error in signoff/pending.

Review of the larger line
-------------------------

An independent review of the change read the specification, the plan, the attempts note and the diff of the
cell, the bias, the band buffer and the benches, measured the loads of a tap, vcp and a band bit with small
operating-point and AC decks at tt, and read one loop run at ss. No project bench was run in that review. The
findings are numbered L1 to L10 here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The sizing rests on one-device sensitivities (1.58 ps a sigma at ff, 4.7 ps at 3 sigma), and the three
       seeds read 1.2 times that at both sizes, so 3 sigma may exceed 5 ps.
     - serious
     - The split's standard deviation over fifteen seeds at ff: 1.27 ps, 3 sigma 3.8 ps.
     - The Blocks document (Delay line), split over more seeds; the line_split row.
   * - L2
     - The line's power rose from 4.90 to 13.73 mW at tt and 17.90 mW at ff, about two thirds of it charging the
       padding, against the plan's share for the line.
     - moderate
     - The power is stated with its cause. A cell at sixteen times the fins and a third of the current with no
       padding, and longer loads, is a later option; it is not built.
     - The loop's power row at tt (20 mW); the Blocks document (Delay line).
   * - L3
     - The padding is ideal capacitance and gates, and at the passive crossings its capacitor share moves the
       bands further than at first size.
     - minor
     - Described as padding, with its share of a tap's load.
     - The bands bench at the passive crossings, not run for this line (corner_crossings in signoff/pending).
   * - L4
     - The band buffer was checked at one case only.
     - moderate
     - Every loop row run with the buffer.
     - The loop rows at tt, ss and ff at 3.2 and 1.6 GHz (attempts note Line split, attempt 3).
   * - L5
     - The documents described the first-size line.
     - moderate
     - The Blocks document, attempts note, failures and README brought to the line as built.
     - This change.
   * - L6
     - The pump benches loaded vcp and vcn with an 8-fin pair, against the 384-fin steering pair.
     - moderate
     - The pump benches load vcp and vcn with the steering pair at its size and current density.
     - The pump, model and loop benches in the sign-off run.
   * - L7
     - The clock input is sixteen times larger (6.9 fF a leg at tt).
     - minor
     - Stated in the Blocks document (Delay line).
     - The loop and budget benches, which drive it through their source impedance.
   * - L8
     - The band buffer's comment counted nine cells, not ten.
     - minor
     - Corrected.
     - The cell.
   * - L9
     - The budget bench's later kicks had no figure showing the start-up drift.
     - minor
     - The residuals and vbn's settling are recorded (Design failures, Noise budget).
     - The budget rows at every corner and with doubled wire loads.
   * - L10
     - The changed blocks were not run at the crossings.
     - moderate
     - None yet.
     - corner_crossings in signoff/pending.

Review of a whole die
---------------------

The review of the selector bench in the sign-off run raised findings 51 to 59. Findings 52, 55, 56, 57 and 59 are
taken, and 54 in part. 51 and 58 stand: one recorded attempt at sizing the detectors and pump for a whole die met
die_static_error at tt and ss in CI but failed bandwidth at tt and model_agreement at ss, and was not taken. 53
stands with the model's steering gain in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 51
     - Three seeds on the detector bench understate a whole die's spread; the selector bench's seed three held the
       end tap 9 ps from lock.
     - serious
     - The spread bench (make spread) shifts every transistor of the loop's detectors and pump by its own sigma, one
       at a time, on the open-loop deck, and takes the line's share from twelve seeds; at tt, ss and ff the
       detectors' and pump's sigma is 3.59, 3.74 and 3.76 ps. Attempt 1 of Die static error sized them for it
       (1.40 to 1.66 ps) and met die_static_error at tt and ss in CI, but failed bandwidth and model_agreement and
       was not taken.
     - The project row die_static_error at tt, ss and ff (open, in signoff/pending with its figure); the Blocks
       document (Detectors and pump); tests/test_spread.py.
   * - 52
     - The replay drove the selects through 1 kohm into the trees' switch gates, and at ff ngspice stopped on a
       step too small at that node, so the sign-off run took no DNL, INL or split from ff.
     - serious
     - Each select and weight is driven by a select_inverter, as strong as the retime flop's output, and the
       replay runs at 256 steps a period (320 and then 400 after a stop on a step too small, since a die of a
       later sizing stopped at a select node at 256). Seeds one to three at ff ran through in 96 to 99
       CPU seconds of replay each.
     - The selector rows dnl, inl and line_split with a value at every corner in the sign-off run;
       tests/test_selector_replay.py (the deck's drivers).
   * - 53
     - The model's settling differs from the transistors' by 62% at ss and -40 C and by 24% at an intermediate
       reference at ff.
     - moderate
     - Not taken: the model keeps the pump bench's steering gain (model_steering_gain), and the agreement at the
       temperature crossing has not been recorded after a fit.
     - model_steering_gain and corner_crossings in signoff/pending.
   * - 54
     - The interpolator's eight-code pattern reaches +-0.3 to 0.5 LSB on every seed at every corner, so DNL
       has no margin even with the line's split cured.
     - serious
     - The pattern without mismatch was recorded at tt, ss and ff with its cause, a bow of about +-0.2 LSB from
       the tree's two-pole edge crossing past its steepest point. An interpolator with 8-fin pairs and one tail a
       pair lowered the worst DNL at tt and ss but not at ff, and was not taken (attempts note DNL).
     - The Blocks document (Selector); the selector bench's dnl at every corner; dnl in signoff/pending.
   * - 55
     - The mean of both edges hides the split; the specification's static phase error is the rising edge.
     - serious
     - The selector bench prints each seed's rising-edge error of the end tap and die_static_error_ps, the worst
       magnitude over the seeds, and the row judges it.
     - The row die_static_error; tests/test_compose.py (the worst rising edge in both orders, a missing or
       garbled seed).
   * - 56
     - Sizing at tt alone; the offset in ps is a voltage over a slope that changes with the corner.
     - moderate
     - The spread measured at tt, ss and ff, before and after the sizing, and the budget taken at the worst
       corner.
     - The Blocks document (Detectors and pump) and the attempts note Die static error.
   * - 57
     - The allocation summed linearly and left nothing for the loop's own term or the line's share.
     - moderate
     - A budget table a corner: the nominal (detector bench), the loop's term (0.15 ps), and three times the root
       sum of squares of the detectors', pump's and line's sigmas.
     - The budget table in the Blocks document; measure/spread.py budget with its tests.
   * - 58
     - Sizing by fins alone slows the limiter and loads the integrator, while bandwidth and model agreement have
       little room.
     - moderate
     - Not taken. Attempt 1 bought offset with degeneration and length, the limiter's share with its own pair on
       a faster tail, and raised the integrating capacitors with the steering gain: the open-loop pump slope stayed
       within 5% of the design as built at tt, ss and ff, but the closed loop's near-lock retention did not (0.671,
       0.896 and 0.607 a cycle against 0.670, 0.829 and 0.660), and in CI bandwidth at tt (fref/19.0) and
       model_agreement at ss (20.4%) failed.
     - The attempts note Die static error; die_static_error in signoff/pending.
   * - 59
     - At a retention of 0.93 a 9 ps seed is not settled after the lock step's 28 cycles.
     - moderate
     - SEED_CYCLES follows the largest retention measured by the detector bench (0.83 at ss) and the largest
       shift seen (12 ps): 30 cycles. The detector bench's preset rose from 14 to 40 cycles, because at ss the
       nominal was still falling by 0.06 ps a cycle after 14.
     - The selector bench's settled check at every corner; the detector bench's nominal.

Review of the sizing for a whole die
------------------------------------

An independent review of the change read the specification, the plan, findings 51 to 59, the
diff of the detectors, pump, delay cell, spread bench, selector and detector benches, and the documents. No bench
was run in that review. The findings are numbered R1 to R13 here. The attempt was then run in CI and not taken
(attempts note Die static error), so the findings on its circuits stand for the next attempt.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The near-lock retention is not held at ss and ff (1 - r 39% smaller and 16% larger), while the documents
       said it was.
     - serious
     - The first design rerun at ss with 40 preset cycles (0.829) for a fair comparison; the documents say the
       retention is not held, and finding 58 is taken in part.
     - The attempts note Die static error; signoff/pending (die_static_error).
   * - R2
     - The PMOS return Nps has about 42 mV across it while corn sits at its high level, so it leaves saturation,
       and its 504 nm channel in triode loads corn, which the off dummy on corp does not match.
     - serious
     - None yet: the operating point of Nps at ss, ff and the crossings, and a return with 0.1 V of headroom.
     - signoff/pending (die_static_error).
   * - R3
     - The headroom of the degenerated sources is not recorded.
     - moderate
     - None yet: a table of vds less vdsat at ss, ff and the crossings.
     - signoff/pending (die_static_error).
   * - R4
     - The 1536-fin standing sources load the integrator's summing nodes and the common-mode feedback's gate
       node; stability and speed are not checked.
     - moderate
     - Standing sources at 768 fins moved the retention at ss from 0.896 to 0.879 only; the AC margins are not
       run.
     - The loop rows in the sign-off run; signoff/pending (die_static_error).
   * - R5
     - C at 128 fF is not checked against the logic's trim table.
     - moderate
     - The bandwidth row in CI read fref/19.0 at tt, under 20; one of the two reasons the attempt was not taken.
     - The attempts note Die static error.
   * - R6
     - The detectors draw twice their current, nine of them, seven of them dummies.
     - moderate
     - CI read 15.82 mW at tt (13.73 as built); a dummy without limiter on a shared bias is the next attempt's.
     - The attempts note Die static error.
   * - R7
     - The taps' padding was cut fin for fin against inputs of more gate charge a fin.
     - moderate
     - The line's lock control at tt moved from -0.043 to -0.054 V, about 2.5% more delay; the next attempt
       sizes the cut from the measured input capacitance.
     - The attempts note Die static error.
   * - R8
     - The spread counts no resistor mismatch, although degeneration and loads now set the currents.
     - moderate
     - Stated in the Blocks document (Detectors and pump); the kit models no resistor mismatch.
     - The Blocks document.
   * - R9
     - The read of cycles 2 to 5 was compared with a longer read on the first design at tt only; the linear-sum
       check has no tolerance; the line's sigma from twelve seeds carries about 40%.
     - moderate
     - Stated; the check is printed beside each sum, and the die's own figure comes from the selector bench.
     - The selector bench's die_static_error at every corner.
   * - R10
     - SEED_CYCLES rests on the detector bench's retention at trim 8, while the selector locks at the logic's
       trim, where the loop may be slower.
     - moderate
     - The selector bench's settled check fails a seed whose end tap still moves; not otherwise changed.
     - The selector rows in the sign-off run.
   * - R11
     - Rows met before are not shown met, and the longer preset and seed runs cost CPU time.
     - moderate
     - CI on a clean clone of 75478f7: bandwidth and model_agreement failed, and the attempt was not taken.
     - The attempts note Die static error.
   * - R12
     - Parts of the work are not done, and pending should say so plainly.
     - serious
     - signoff/pending names the attempt, the budget and the retention.
     - signoff/pending.
   * - R13
     - The model cards are fitted at 21 nm, so 168 and 504 nm rest on the model's length scaling; Npdp's comment
       reads as if Nps were off.
     - minor
     - Stated in the Blocks document; the comment is the next attempt's.
     - The Blocks document.

Review of the loop's lag
------------------------

The review of the loop's near-lock dynamics raised findings 60, 61, 65, 67, 68 and 76. The fixes of all six are
built. 60 stands in part: the lagged model holds the transistors' near-lock decay at tt and 3.2 GHz within 12% of
1 - r, not the row's 10%, and at 1.6 GHz misses by 36% (attempts note Loop lag), so retention_agreement and
model_agreement at 1.6 GHz are open in signoff/pending. The figures below are from runs of the schematic named in
each row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 60
     - The model's line took the control of the same cycle, so the model kept exactly 1 - g of an error a cycle,
       while the transistors delay the control's effect through the line's transit, bias_vi and the integrator.
     - serious
     - The open-loop step bench (`make open-loop-step`, benches/block/open_loop.py step) steps the held control by
       4 mV on the detector bench's deck with the pump free, at three instants within the cycle, and fits the held
       gain and the lag in the model's discrete form from the control's increments; the model's line takes its
       control through that lag, and its steering gain is the held gain. At tt and 3.2 GHz (band 1, trim 11, C at
       250 fF) the held gain is 0.1427 and the lag 0.746 cycles; the loop bench there read a near-lock retention
       of 0.849 on the transistors and 0.831 on the model, 11.9% apart in 1 - r, and at 1.6 GHz 0.863 and 0.814.
       The model's line, interpolated between tuning levels 117 mV apart, steers faster than the transistors
       away from lock; not yet fixed.
     - The project row retention_agreement at every loop run; tests/test_open_loop.py and tests/test_lag.py.
   * - 61
     - The bandwidth row passed on a model slower than the transistors, and TRIM_BAND_RESET stayed on the pump
       bench's first-order gain.
     - serious
     - tools/trim_table.py takes the step bench's held gain and lag, and TRIM_BAND_RESET is its output on the
       committed inputs of tt, ss and ff (tools/trim_inputs, written by the model bench).
     - tests/test_trim_table.py (test_committed_reset_values); the bandwidth row.
   * - 65
     - Three estimators gave three figures for one loop (a one-pole fit of a kicked lagged model, the loop
       bench's fit from the third cycle, the trim table's first-order gain).
     - moderate
     - measure/lag.py holds the one definition: the dominant root of the lagged law fitted by least squares to the
       error sequence, over every lag from 0 to 3 cycles on the same cycles, from a run whose line and control
       start consistent. The trim table, the model bench's bandwidth and both retentions of the loop bench use it.
     - tests/test_lag.py: a synthetic lagged sequence with a known root, two unequal roots in both orders, and
       sequences too short, garbled or growing, which fail.
   * - 67
     - The lag is not one time constant, and near 3.2 GHz 5% of lag moves 1 - r by more than 6%.
     - moderate
     - The lag is fitted in cycles, per band at the band's own reference, averaged over three step instants, and the
       model bench prints 1 - r at 0.9 and 1.1 of the lag beside each bandwidth figure (at tt and 3.2 GHz, band 1,
       trim 11: 0.1631, and 0.1607 and 0.1656).
     - The model bench's print; retention_agreement.
   * - 68
     - The trim clamped at 0 in bands 2 to 4 at ff, and with the lag fref/20 lay close to the ringing point.
     - serious
     - C raised from 100 to 250 fF a side, with TRIM_BAND 45 to 168 in place of 22 to 78; on the committed inputs
       ff's lowest count lands at trim 8 and ss's highest at 22, every judged root is real, and the held gain stays
       at or under 0.59 of the ringing gain. trim_table.py fails a judged row that is clamped, complex or above
       0.8 of the ringing gain.
     - tests/test_trim_table.py: the checks on made-up inputs, and on the committed inputs of tt, ss and ff.
   * - 76
     - The loop bench printed a missing figure as nan and exited 0, and no deck echoed an end marker.
     - moderate
     - The loop bench fails when a judged figure is missing, and every deck that a row reads ends with an echo
       that its bench requires before it reads the results.
     - tests/test_loop_bench.py and the benches' own tests of their end markers.

Review of the integrating capacitor and the trim table
------------------------------------------------------

An independent review of the change read the diff of the capacitor, the trim table and its inputs, the
detector, pump and loop benches and their tests, the attempts note Loop lag and the documents, and worked the
committed inputs by arithmetic; no bench or test was run in that review. The findings are numbered L1 to L9.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The detector bench runs at trim 31, whose Icp is 1.3 to 2.4 times the loop's at trims 8 to 22, so an
       error in absolute current reads smaller there than in the loop.
     - serious
     - Not changed: trim 31 keeps the gain a cycle for which the bench's preset and run lengths were set (within
       3% of trim 8 at 100 fF), and a lower trim needs longer runs. The loop rows judge the worst seed at the
       loop's own trim.
     - static_phase_error at every corner in the sign-off run; detector_trim in signoff/pending.
   * - L2
     - The start of the near-lock fit was moved from 20 to 10 degrees after the runs had been read, which brought
       the model into agreement.
     - serious
     - Taken: the start is back at 20 degrees, and the model's line away from lock is recorded as the cause of
       the miss (Design failures, Model).
     - retention_agreement (open, signoff/pending).
   * - L3
     - With C at 250 fF the force ramps of the band search are 2.5 times slower, and at ss in band 2 a ramp at
       trim 16 takes about 8 of the force check's 10 ns; the model takes band 0's slew for every band, and the
       transistor search is not run.
     - moderate
     - In part: the force checks run at trim 31 (TRIM_RESET), 1.6 times the current of trim 16. The model's slew
       by band and a transistor run of the search are not built.
     - force_timing in signoff/pending; tests/test_rtl.py and tests/test_loop_bench.py for the reset trim.
   * - L4
     - The integrator's feedback capacitor grew 2.5 times with its compensation unchanged, and no ac margin of the
       differential or common-mode loop is run.
     - moderate
     - Not built.
     - integrator_margins in signoff/pending.
   * - L5
     - The committed reset values are not a fixed point of the table: the step points ran at the trims of the
       first regenerated values, one to three codes lower.
     - moderate
     - Not iterated further; the committed inputs say so, and the loop runs of the sign-off run measure their own
       step points at the committed values.
     - trim_fixed_point in signoff/pending.
   * - L6
     - Documents claimed all six findings taken, mixed development figures into a CI table, and quoted the first
       regenerated values and trims.
     - moderate
     - Taken: the text states the open rows and the committed values.
     - This document, the README and Design failures.
   * - L7
     - With a count of 28 the row of band 0 in test_band_kept may release when the search ends rather than when the
       count does.
     - minor
     - Not changed.
     - tests/test_rtl.py.
   * - L8
     - The trim table's 0.2% tolerance for a saturated rail is about 1000 times the 0.0003 ps observed.
     - minor
     - Not changed; a rail 1% past the range still fails.
     - tests/test_trim_table.py.
   * - L9
     - The pump bench's comment on the force segments claimed the slowest rate.
     - minor
     - Taken: the comment names the band, trim and bias that the bench runs.
     - benches/block/pump.py.

Review of the step bench's output share and the kept band's levels
-------------------------------------------------------------------

An independent review read a first form of this change, in which the step bench kept its samples at each cycle's
start and subtracted the output share (where in the cycle the pump's output moves) from the fitted lag. It
re-ran the model's settling of recorded loop runs with other lags and lines, replayed the output's ripple as a held
control on the open-loop deck (tt and ss at 3.2 GHz, one thread each), and shifted the cycle boundaries of the
recorded step runs; it ran no loop or model bench. The findings are numbered S1 to S10. The change as built fits
the cycle means of the output in place of the subtracted share.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At ss and 3.2 GHz the output share came out at -0.43, so the lag grew to 1.18 cycles and retention_agreement
       read 39.4%; the step point's own lagged law keeps 0.816 a cycle where the transistors keep 0.857.
     - serious
     - The share is gone. With cycle means the lag there is 1.000 and the row still misses (25.8%), since the
       transistors decay as the step point's gain would with no lag at all. The cause is not found, and no lag is
       chosen to meet it.
     - retention_agreement in signoff/pending; attempts note Loop lag, attempt 3.
   * - S2
     - Fitted lag less the share matches the three-tap law only to first order, and its ringing gain is 15 to 30%
       high at 1.6 GHz, which eases the trim table's 0.8 check.
     - moderate
     - Taken: the cycle-mean fit is the model's two-tap law itself, with nothing translated, so the table's
       ringing gain is that of the law the model runs.
     - tests/test_steering.py (test_step_gain_known_gain_and_lag); tests/test_trim_table.py.
   * - S3
     - Replays of the output's ripple as a held control show the line answering it by its area over the cycle.
     - none
     - Supports the cycle means, which hold that area.
     - tests/test_steering.py (test_step_gain_takes_cycle_means_not_boundary_samples).
   * - S4
     - The share depends on where the cycle boundaries fall (0.066 to 0.120 at tt and 3.2 GHz for 0.03 T), and
       boundaries inside the ripple's bursts fail the fit.
     - moderate
     - The cycle-mean fit moved its lag by 0.04 to 0.05 cycles with the boundaries shifted by half a cycle at tt
       (both references) and ss at 3.2 GHz, on the recorded step runs. The boundaries stay at n T.
     - Not covered by a test.
   * - S5
     - At ff and 1.6 GHz fitted lag less the share was 0.082, and a shorter record made it negative, which the
       model cannot take.
     - moderate
     - The share is gone; the cycle-mean lag there is 0.147, and the fit keeps its lag at or above 0.
     - measure/lag.py.
   * - S6
     - The committed trim inputs still carried the old lag, and test_trim_table passed on stale inputs.
     - serious
     - Taken: all three corners regenerated by the model bench with the cycle-mean step, and TRIM_BAND_RESET
       moved to {189, 126, 96, 70, 51, 47}. The Blocks document's step table, its count of step instants and
       its near-lock start (20 degrees) are mended.
     - tests/test_trim_table.py (test_committed_reset_values); tests/test_rtl.py.
   * - S7
     - The development figures used a line 15 mV apart, not the 24 divisions that ship, and the development script
       read whichever settling folder came first.
     - moderate
     - The figures of record are the loop runs of the sign-off run on the committed code.
     - The sign-off run's loop rows.
   * - S8
     - The tests' synthetic cycles all had one shape, so an unweighted mean of ratios would pass.
     - minor
     - The share and its tests are gone; the cycle-mean test carries a shape of no area that changes with each
       cycle's change.
     - tests/test_steering.py.
   * - S9
     - The kept band's line now takes 45 to 62 CPU seconds in place of 14 to 17.
     - minor
     - Accepted: about 40 CPU seconds a loop run.
     - cpu_seconds of each loop run.
   * - S10
     - The near-lock fit's lag often sits at its 3-cycle limit, where only r means anything.
     - minor
     - Not changed: the rows read r alone.
     - retention_agreement.

Findings 74 and 75 of the same review, on second guesses and on worst-of checks, are taken ahead of the detectors'
resizing. Findings 62 to 64, 66 and 69 wait for that resizing, with die_static_error, pump_operating_point and
corner_crossings in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 74
     - The detector, selector lock and pump benches rerun a deck at another summing-node guess when the first
       finds no operating point, the replay at finer steps, and the pump's dc law swallowed every failure of
       its batched run.
     - serious
     - The model bench prints pump_sum_guess, the detector and selector benches sum_guess and the selector bench
       replay_steps, and project rows hold them at the first. The dc law's per-setting fallback stays, and the
       guess that its runs reach is counted: with it removed, the fault with the pump's mirror halved stopped
       the model bench at ff in the batched law, so the fault no longer reached its row (pump_operating_point).
     - pump_first_guess, detector_first_guess, selector_first_guess and replay_steps.
   * - 75
     - The die_error test puts the worst seed second in both cases; the selector lock's settled check, the
       replay's assignment of edges to paths and states and the worst over seeds have no known-answer tests.
     - moderate
     - The worst die first in one case and last in the other; the worst over the seeds is a function of the
       selector bench, tested with the worst in each position; the settled check is tested on synthetic taps
       with a known end tap error, a rising edge and a falling edge moved apart, a drift and an early stop; the
       replay's assignment of edges to trees, paths and states on synthetic tree and output edges with one path
       late, the trees 3 ps apart and every weight in both orientations, and a record cut short.
     - tests/test_compose.py, tests/test_selector_bench.py, tests/test_selector_lock.py,
       tests/test_selector_replay.py.

