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
     - pending: the logic bench and the selector sweep over codes 119 to 1.
   * - 2
     - On a step across k = 0 (55 to 56) the weight and the even select changed on one clk_div edge, and a weight
       that arrived first gave a 2 LSB step the wrong way.
     - serious
     - A step into or out of k = 0 takes two logic cycles, weight first going up and select first going down, and
       the retime flops take the logic's outputs on the falling edge of clk_div.
     - pending: a model assertion and the selector sweep. The strobe's select flops are clocked on the falling
       edge of clk_div in the schematic.
   * - 3
     - Tap8 drove no next cell, so the last stage was 2 to 3 ps fast at 3.2 GHz and the two intervals that close
       the half period were short by that plus the static phase error.
     - serious
     - A dummy delay-cell input, mux input, detector input and converter input on tap8, and DNL and INL budgets
       that carry the static phase error.
     - The loop run logs the nine tap-to-tap delays at lock (see the README's results); the selector
       bench is pending.
   * - 4
     - With the 20% capacitor spread the fastest band reached only about 3.0 GHz at ss and the slowest about
       1.71 GHz at ff.
     - serious
     - The bands at tt reach about 0.9 to 5.6 GHz and step by at most 1.35, and the first delay_cell bench at ss
       and ff replaces the ring ratios.
     - The first delay_cell bench at ss and ff (ratios in the Blocks document); the bands bench rows band_low,
       band_high and band_overlap are pending.
   * - 5
     - With the early sample alone a band whose slow end lies 10 ps short of the lock point was kept, and the
       loop railed 6.9 degrees off while the window reported lock.
     - serious
     - The window is centred with a delay in each path, and a band is kept only if the line is late under
       force_slow and early under force_fast.
     - pending: the logic bench's band-edge cases and the lock rows at 1.6 and 3.2 GHz.
   * - 6
     - With a fixed pump current the loop gain varied 5.4 times across bands and corners, more than the trim
       could take.
     - serious
     - The pump current is a copy of the cells' tail current, scaled down by the band step for each slower band,
       and the trim removes only residuals.
     - The charge pump bench (pump current against ibias, band and trim); the model's bandwidth row is pending.
   * - 7
     - With the lock near a band end (vcp - vcn about 0.2 V) the pump's output conductance moved the lock by
       (T/4) dV/V_A, 5 to 10 ps.
     - serious
     - The pump holds its outputs at fixed voltages, and the static phase error allocation is 2.5 ps.
     - The charge pump bench at both ends of the control range; the static_phase_error row is pending.
   * - 8
     - The loop bench ran the whole band search in transistors, 26 to 33 minutes a corner at 1.6 GHz.
     - serious
     - MODE.enable resets to 0 and track start releases the loop from preset band, trim and control; the model
       covers the search.
     - The loop run starts from a preset and logs its CPU time; the logic and the model are pending.
   * - 9
     - The lock counter could not hold the 32 samples of the lock-time budget.
     - minor
     - LOCK_COUNT is 6 bits (reset 32) and LOSS_COUNT 4 bits (reset 8).
     - pending: the logic bench.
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
     - pending: the logic bench.
   * - 13
     - Reset while locked moves both trees at once and can cut a strobe pulse.
     - minor
     - The datasheet states that the strobe is not valid while rst_n is low.
     - pending: the datasheet.
   * - 14
     - The co-simulation bridges left clk_div, early and late unloaded.
     - minor
     - Each bridge input is loaded by a transistor gate like the logic's own input.
     - The loop run loads clk_div, early and late with one inverter each; d_cosim is pending.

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
     - The line's tuning at tt, ss and ff and the phase window bench. pending: the project row for the overlap of
       the kept ranges, which needs the bands bench.
   * - 16
     - Approached from short delays, the search keeps the first band whose longest delay is late, so the lock
       lies in the top 23% of that band, at least w but possibly only w from its long end. The line's delay then
       falls by up to 5.6% from 25 to 125 C and by 7.7% from 0.7 to 0.735 V, and the control saturates short of
       lock.
     - serious
     - The search must keep the band one step slower than the first late band. There the lock lies between 0.29
       and 0.64 of the band's range on a log scale, at least 24% from either end at tt, against a combined drift of
       about 15%, and the longest delay stays below one period. This is a rule for the logic.
     - Drift of band 1 over temperature and supply, line bench. pending: the logic, and the model case that locks
       at one extreme and drifts to the other.
