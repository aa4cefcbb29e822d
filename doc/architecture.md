# Architecture

miyu-strobe is a delay-locked strobe generator. A differential clock of 1.6 to 3.2 GHz drives a line of eight
differential delay stages that two modified XOR detectors and one fully differential charge pump hold at 180
degrees. The taps and their complements give sixteen phases 22.5 degrees apart, two mux trees pick an adjacent odd
and even phase, a 3-bit interpolator splits the interval into eight steps, and a CML-to-CMOS buffer drives the
strobe. The 7-bit code selects one of 128 positions per cycle. The logic strobe_ctrl, clocked at fref/4, searches
the band, measures an on-chip RC time constant against its clock to set the pump current, detects lock and moves the
code without glitches.

This document is the design's own record of the plan. It follows the timing generator of Wu and Tsao (A 100MHz
Timing Generator for Impulse Radio Applications, sections II to V) scaled to 3.2 GHz, and it carries the changes
that the review of the first loop asked for: the loop gain set by an RC measurement (review case 26), the leaves
clock_driver, select_inverter and edge_shaper (case 22) and a supply-independent bias reference (case 23).

## Block diagram

```
 clk_p/n -> receiver (delay_cell) -> tap0 -> 8 x delay_cell -> tap1 .. tap8 -> dummy delay_cell input
                                       |          ^ vbn, vbp, band bt1..bt5
 xor_detector A (tap0, tap4) -+        |      bias_vi (differential V-I, replica bias, pump current copy)
 xor_detector B (tap4, tap8b) +-> charge_pump (CMFB, band scale, trim0..4, force) -> vcp, vcn -> bias_vi
 tap0 -> cml_to_cmos -> ref_cmos -> tspc_div4 -> clk_div (fref/4) -> strobe_ctrl
 tap8 -> cml_to_cmos -> end_cmos -> phase_window (early, late) ------> strobe_ctrl
 strobe_ctrl -> rc_start -> rc_timer -> rc_done -------------------> strobe_ctrl
 taps 1,3,5,7 -> odd tree  (4 x mux2, edge_shaper) --+
 taps 0,2,4,6 -> even tree (4 x mux2, edge_shaper) --+-> interpolator -> cml_to_cmos -> strobe_p, strobe_n
 strobe_ctrl -> retime_flop (clock_driver: falling edge of clk_div) -> select_inverter -> trees, interpolator
```

## Blocks

Every device of the IP stands in a leaf. Hierarchy files (delay_line, mux_tree, phase_window, strobe) hold only
instances and wire capacitors. Resistors and capacitors are ideal and scale with res_scale and cap_scale; every
internal net of a leaf carries 0.15 fF and every phase bus 1 fF, both times wire_scale and cap_scale.

| Leaf | Ports | Function |
|---|---|---|
| delay_cell | inp inn outp outn vbn vbp bt1 bt2 bt3 bt4 bt5 vdd vss | source-coupled pair with symmetric loads and five switched loads for six bands; also the receiver |
| bias_vi | vcp vcn vbn vbp ibias vdd vss | differential V-I converter with a replica cell that sets vbp, a reference current that does not follow vdd, and ibias, a copy of the tail current for the pump |
| xor_detector | ap an bp bn outp outn vdd vss | modified XOR with differential output that steers the pump fully at every corner |
| charge_pump | xap xan xbp xbn force_slow force_fast bt1 .. bt5 trim0 .. trim4 ibias vcp vcn vdd vss | two steering pairs into a differential integrator with CMFB, current scaled by band and by (8 + trim)/64 |
| rc_timer | start done vdd vss | charges a capacitor through a resistor from start and raises done after one time constant |
| mux2 | ap an bp bn sel selb outp outn vdd vss | common-gate buffered 2:1 mux whose input pairs never turn off |
| edge_shaper | p n vdd vss | MOS capacitors that slow a tree's node into the two-pole edge that the interpolator needs |
| interpolator | op on ep en w0 .. w7 outp outn vdd vss | eight equal current units, each steered to the odd (w = 1) or even input |
| cml_to_cmos | inp inn out outb vdd vss | differential to rail-to-rail with balanced duty cycle |
| tspc_div4 | clk out vdd vss | two TSPC divide-by-2 stages |
| retime_flop | d clk q vdd vss | transistor D flop for the select retiming and the phase window |
| window_delay | in out vdd vss | short CMOS delay that sets the lock window |
| clock_driver | in out vdd vss | inverting driver that makes the falling-edge clock of the select flops from clk_div |
| select_inverter | in out vdd vss | static complement of a retimed select for the mux trees |

## Ports

Analog top strobe:

| Port | Direction | Description |
|---|---|---|
| clk_p, clk_n | in | reference clock, differential |
| strobe_p, strobe_n | out | shifted clock, CMOS, complementary |
| clk_div | out | fref/4, clock of the logic |
| early, late | out | phase window samples |
| rc_done | out | end of the RC time constant |
| bt1 .. bt5 | in | band, thermometer |
| trim0 .. trim4 | in | pump current trim |
| force_slow, force_fast | in | pump forced toward the longest or shortest delay; both hold |
| rc_start | in | starts the RC time constant, discharges it while low |
| osel0 .. osel2, esel0 .. esel2 | in | odd and even tree selects |
| w0 .. w7 | in | interpolator unit steering |
| vcp, vcn | inout | loop control |
| vdd, vss | supply | 0.7 V |

Logic top strobe_ctrl, synthesisable SystemVerilog clocked by clk_div:

| Port | Direction | Description |
|---|---|---|
| clk, rst_n | in | fref/4; reset asserted asynchronously and released synchronously |
| reg_addr[3:0], reg_wdata[7:0], reg_we | in | register write, synchronous to clk |
| reg_rdata[7:0] | out | register read, combinational from reg_addr |
| early, late, rc_done | in | asynchronous, each through a two-flop synchroniser |
| band_therm[4:0], trim[4:0], force_slow, force_fast, rc_start | out | to the line, pump and RC timer |
| odd_sel[2:0], even_sel[2:0], weight[7:0] | out | to the retime flops |
| lock, lock_lost, cal_fail | out | status |

The logic's constraints (flow/constraint.sdc) set an 800 MHz clock with 20 ps of uncertainty and these port
budgets.

| Ports | Budget |
|---|---|
| reg_addr, reg_wdata, reg_we | valid 375 ps after the clock edge, held 30 ps past it |
| reg_rdata, lock, lock_lost, cal_fail | 375 ps before the next edge |
| band_therm, trim, force_slow, force_fast, rc_start | 250 ps before the next edge |
| odd_sel, even_sel, weight | 30 ps before the falling edge, where the retime flops take them |
| early, late, rc_done, rst_n | at most 625 ps to the first flop, no hold check |

reg_rdata is combinational from reg_addr, so the two bus budgets leave 500 ps for the read multiplexer.

## Registers

| Address | Register | Fields |
|---|---|---|
| 0x0 | CODE | [6:0] target code |
| 0x1 | MODE | [0] enable (reset 0), [1] band override, [4:2] band, [5] trim override, [6] relock after loss, [7] track start |
| 0x2 | TRIM_OVERRIDE | [4:0] trim used under trim override and track start |
| 0x3 to 0x8 | TRIM_BAND0 to TRIM_BAND5 | [7:0] scale of the RC count for each band, reset to the characterised values |
| 0x9 | LOCK_COUNT | [5:0] in-window samples to lock (reset 32); 0 acts as 1 |
| 0xA | LOSS_COUNT | [3:0] out-of-window samples to loss (reset 8); 0 acts as 1 |
| 0xB | STATUS (read only) | [0] lock, [1] lock_lost, [2] cal_fail, [5:3] band, [6] busy |
| 0xC | APPLIED_CODE (read only) | [6:0] code now at the output |
| 0xD | RC_COUNT (read only) | [6:0] logic cycles of the last RC measurement |

Unused addresses read 0 and ignore writes. TRIM_OVERRIDE resets to 31, CODE and every MODE field to 0. MODE.band
values 6 and 7 act as 5.

## Operation

### Code

Phase p (0 to 15) is tap (p mod 8), inverted for p of 8 or more, and all phase arithmetic is modulo 16. Code c selects
p = c[6:3] and step k = c[2:0]. For even p the even tree holds p and the odd tree p + 1, and n = k units sit on the
odd input; for odd p the odd tree holds p, the even tree p + 1, and n = 8 - k. A tree select is (tap / 2) in bits
[1:0] and the inversion in bit 2. weight[i] is 1 for i < n.

The applied code moves toward CODE by one step per logic cycle, the shorter way round the 128 codes (up on a tie). A
step between k = 7 and the next k = 0 takes two logic cycles, so that a tree's select changes only while its weight is zero:
going up the weight moves first and the idle tree's select follows, going down the select moves first. Weight and a
select never change on one edge. A step between k = 0 and k = 1 changes only the weight. The retime flops take the outputs on the falling edge of clk_div. After reset the
applied code is 0, and the strobe is not valid while rst_n is low.

### Start-up and band search

After reset the pump holds (force_slow and force_fast both high) and the sequencer waits for MODE.enable. A search
starts when enable is set without track start, and on loss of lock with relock enabled. rc_start rises after the
first band's late test, 16 cycles into the search, so the timing capacitor has been emptied for at least 16 cycles
whatever came before, and the RC count runs beside the rest of the search. The search starts in the fastest band, or tests only the band of MODE.band
under band override.

For each band the pump is forced toward the longest delay for 8 logic cycles, and then 8 late samples are taken
while the force continues; a majority of 5 or more counts as late. While the line is not late the search moves to
the next slower band, so it approaches 180 degrees from short delays, where a sample is unambiguous. In the first
band that is late, the pump is forced toward the shortest delay in the same way and the band is a candidate only if
a majority of 8 early samples is then high. The search then tests the next slower band under force_fast and keeps
it if it is early, which puts the lock inside that band, away from both of its ends; otherwise it keeps the
candidate. Under band override the band's own two tests decide and no slower band is tried. If no band is late, or
the first late band is not early, the search fails.

### RC calibration and trim

rc_timer charges a capacitor through a resistor from the rise of rc_start and raises rc_done when the capacitor
reaches 1 - 1/e of vdd, one time constant Rt Ct later whatever the supply. The threshold comes from a divider of the
same resistor kind, the comparator's input pair is large enough that its offset moves the count by under 3% at
3 sigma, and a switch of its own empties the capacitor within 2 ns while rc_start is low. The logic counts its clock edges from
the one that raises rc_start to the one that takes the synchronised rc_done, less the two of the synchroniser, so
RC_COUNT is Rt Ct over the logic's period, rounded up. A count below 8 (a capacitor left charged, or an rc_done
already high at the start) or one that reaches 127 fails the calibration. When the search has kept a band and the count is done, the trim is loaded, rc_start
falls and the pump is released, on the edge of the last test's decision if the count is already done. While a kept
band waits for the count, force_fast stays high. rc_start also falls when the search fails or enable is cleared.
The trim is

    trim = min(31, max(0, ((RC_COUNT x TRIM_BANDb + 64) >> 7) - 8))

or TRIM_OVERRIDE under trim override. The trim outputs hold their last value during a search (31 after reset, the full pump current, so that the force ramps, 2.5 times slower since C is 250 fF, still cross the lock point early in their 8 logic cycles).

### Lock and loss

After release, consecutive in-window samples (early and late both low) are counted; after LOCK_COUNT of them the lock
flag is set. LOSS_COUNT out-of-window samples in a row clear it and set lock_lost, and with relock enabled a new
search and RC count start. Without relock the loop stays released and the in-window count starts again. The lock
flag needs at least one in-window sample and its loss at least one out-of-window sample, whatever the count
registers hold. If lock is not reached within LOCK_COUNT + 32 logic cycles of release, or the search or the RC count
fails, cal_fail is set, the pump holds and the sequencer waits until enable is cleared. lock_lost and cal_fail are
cleared when enable is cleared. busy is high from the start of a search until release.

### Track start

With MODE.track start and enable, the band of MODE.band and TRIM_OVERRIDE are applied one edge after the MODE
write, the pump is released without forcing and the in-window count starts. No RC count is made. Track start is
taken only from idle, the release timeout applies to it as well, and a loss with relock enabled always starts a
full search. Track start skips the two force checks, so it
serves a relock from known-good settings and the loop bench. A band whose shortest delay exceeds 1.5 periods can
then settle at 900 degrees and raise the lock flag there.

### Lock window

The window w must exceed the largest static phase error with mismatch plus the window's own offset at every corner,
and stay below about 0.23 of a band's shortest delay for the search. The lock flag means an error within w. The
worst seed of the detector bench settles 1.4 to 2.3 ps from lock, inside the window at every corner, and the loop
runs at 3.2 GHz carry that seed.

## Loop bandwidth

Each XOR averages D/T for a line delay D, so the pump's differential current is (4 Icp / T)(D - T/2) and the loop is
first order with

    f_bw / fref = 2 Icp K_DL / (pi C)

for a line delay gain K_DL (s/V) and the capacitance C that the differential current charges. The cells' delay goes
as 1/I for a tail current I, so K_DL = D G_vi / I, where G_vi is the V-I converter's transconductance. The pump
current is a copy of the tail current, Icp = m I / (64 b) with m = 8 + trim and a band scale b that grows by the band
step for each slower band. At lock D = T/2, so

    f_bw / fref = m T G_vi / (64 pi b C)

The cells' load capacitance cancels, but G_vi is set by ideal degeneration resistors and C is an ideal capacitor,
and with a fixed trim their product alone moves f_bw / fref by 2.25:1 between ss and ff, while T moves by the 1.3:1
of a band's share. The trim therefore comes from rc_timer, whose resistor and capacitor are of the same kinds as the
V-I converter's degeneration and the integrator's capacitors. Its count goes as Rt Ct / (4 T), so a trim
proportional to RC_COUNT x TRIM_BANDb holds m T / (b R C) fixed over corners, supply and the band's share, and
TRIM_BANDb, which grows by the pump's band ratio (about 1.33) from band to band, takes out b and the residual of
each band. The values are fitted from the block benches, not taken from the ratio.

What the count leaves is the spread of the transistors, and it must fit the 3:1 window with the roundings:

| Term | Allowance |
|---|---|
| detector steering, pump gain against the ideal 4 Icp / T, over corners | 10% |
| part of G_vi that the degeneration leaves to the input devices, over corners | 10% |
| K_DL I / D across a band's share | 15% |
| pump copy of ibias against the ideal, over the tail current range | 8% |
| RC count (1 in 15 at 1.6 GHz and ff), TRIM_BAND (1 in 40) and m (1 in 15) roundings | 12% |

The terms add to a spread of about 1.6:1, inside the 3:1 window with 1.37 of margin at each edge when TRIM_BANDb is
centred on the geometric mean of the corners, not on tt. The detectors must therefore steer the pump fully at every
corner: the pump bench's gain at ss and ff lies within 10% of tt after the capacitor spread, at the smallest and the
largest m. The design is centred on fref/35, and the time constant is about 60 ns at tt, so the count stays between
about 15 (1.6 GHz, ff) and 70 (3.2 GHz, ss) over the operating range. A band's share below 1.6 GHz or above 3.2 GHz
is outside the operating range and is not judged.

## Bias reference

The tail current at zero control comes from a reference current in bias_vi that does not follow vdd, so that the
line's delay moves by at most 3% over 0.665 to 0.735 V at fixed control. The replica holds the low level of every
cell a fixed swing below vdd. The bands span about 2:1 or more at every corner (2.37 to 2.89:1 in the bands bench), which leaves the search rule drift
margin at both ends of the kept band. Temperature moves the delay at fixed control too (14% at ss from 125 to -40 C
in the first line), and the search cannot see it, because it places the lock only w inside the band that it tests.
The reference is therefore also held over temperature, and the model's drift case measures what is left: it
calibrates at one end of temperature and supply and drifts to the other.

## Lock-time budget

Reset synchronisation and the enable write take 3 logic cycles. The search takes 16 cycles for each rejected band,
32 for the candidate's two tests and 16 for the next slower band's early test, at most 4 x 16 + 32 + 16 = 112
cycles. The RC count starts 16 cycles into the search and ends within about 16 + 72 cycles at 3.2 GHz and ss, so
release comes at most 115 cycles after reset. Settling takes about 20 cycles at fref/35 and the lock count 32, so lock comes within 167 logic
cycles, 668 reference cycles, against the 1,024 of the specification (LOCK_COUNT of 63 gives 198, 792 reference
cycles). A search that keeps a band but never locks ends with cal_fail after 115 + 64 = 179 logic cycles, 716
reference cycles.

## Verification

| Bench | Runs | Figures |
|---|---|---|
| bands | the line with its real tap loads against control for each band | fref_low_ghz, fref_high_ghz, overlap_pct, K_DL at both ends, the overlap of the kept ranges against the window |
| model | block benches at the corner, the model fitted to them, the Verilator model with the logic | fref_over_bw for every band at both ends of its share, lock_cycles at 1.6 and 3.2 GHz |
| loop | block benches at the bench's fref (the pump, rc_timer and window, every band that the search can reach at the rails and the ends of the tuning range, and the band that it keeps at every level) and the model's search; at 3.2 GHz the detector bench's seeds at the searched band, trim and lock control; then the transistor loop with the logic in d_cosim under Icarus in track start from a preset 45 degrees out, with the worst seed's mismatch on the detectors and pump at 3.2 GHz, and the model from the same preset | lock_error_deg, lock_flag, duty_pct, spe_ps (3.2 GHz), power_mw (analog and the logic's OpenSTA estimate), settling_error_pct, divide_ratio, cpu_seconds; with ripple_v, from the model's lock control without the seed search, pp_jitter_ps at code 64 over one ripple period |
| detector | the line, bias, detectors and pump in a closed loop with every tap load at 3.2 GHz and trim 31, locked, then each of three named seeds from that state | offset_ps (worst seed), nominal_offset_ps, the offset of every seed |
| budget | .noise of each block on the strobe's path at seven bias points of the cycle, and 41 to 44 charge kicks of 0.03 fC in one transient for the impulse sensitivity | rj_ps, an estimate, and its share by block |
| logic | Verilator bench of the logic around the model | failures |
| reset | Icarus reset test | unknown_outputs |
| flow | the logic through the stock OpenROAD-flow-scripts on asap7 slvt cells, then OpenSTA on the routed netlist with the flow's parasitics, one library corner a session with a 5% derate | setup_slack_ns (slow), hold_slack_ns (fast), route_violations, power_mw (routed, typical, 800 MHz), logic_power_mw (the loop's estimate at the same activity), cpu_seconds |

In the loop run the logic runs in d_cosim with one input vector and one output vector, through bridges of 15 ps,
and each bridge input is loaded by a transistor gate like the logic's own input. A bench wrapper presets LOCK_COUNT,
TRIM_OVERRIDE, CODE and MODE in the register block and passes the reset synchroniser, as the pump's control is
preset, and sets enable on the first rising edge of clk_div after 13 reference cycles, so the pump is released on
the next, 17.2 (1.6 GHz) to 18.5 (3.2 GHz) reference cycles in, once the bias and the line have settled from
power-up, and the sequencer's first sample is one that the synchronisers took from the strobe.
Transients that judge timing use trap integration with a step of at most T/200, and of at most 1.5625 ps, because
the kit's models stop with steps of 3.125 ps (at ff within 0.4 ns of power-up, at tt and 1.6 GHz 28 ns into the run).

A run from a preset writes LOCK_COUNT 4, so that its last 16 reference cycles follow four in-window samples,
holds the line in band 0 until release as track start does, and ends once the lock flag has held for 4 reference
cycles; the model from the same preset gives the settling comparison. The ripple run starts at the model's lock
control, holds the line in its band and the pump at its trim from time zero, as in lock, writes LOCK_COUNT 1 and
measures one ripple period from the flag. Each bench runs two ngspice at a time, under signoff too, since the
sign-off run's last rows and its faults leave cores idle. Every loop row is judged on the whole transistor loop.
The specification's two-run form (`--form two-run`) is built and not taken at 1.6 GHz, because its short transistor
run from power-up carries the pump's release and the bias's settling, and its retention lies 9 to 26% from the
model's at tt and ss (attempts note Loop run time).

Mismatch is a threshold offset (delvtrand) of 10 mV for one fin over the root of the fin count on every transistor
of detectors a and b and the pump, drawn from the named seeds alder, birch and cedar. The detector bench gives each
seed's settled offset as its shift from the nominal run started from the same locked state, fitted with one
retention for all seeds after the first two cycles of 12, and the loop bench picks the worst seed the same way at
its own band, trim and lock control. The logic's power is an estimate from OpenSTA on the Yosys
netlist for the typical slvt library, the cells that the flow maps the logic to, with the activity of every input port taken from the co-simulation.
