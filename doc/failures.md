# Design failures

Each entry gives the run that showed the fault, its cause and the fix. Runs named "bring-up" were runs of the first
loop's core (line, bias, detectors and pump, without the selector and the detector dummies) with the listed blocks
as behavioural models at tt_0p70v_25c and 3.2 GHz; the real-number model has since replaced that harness.

## Loop bring-up

**Behavioural models failed the operating point.** Bring-up with all four loop blocks behavioural. The band and
force expressions divided by v(vdd), which is zero during gmin stepping, and the delay cell's state node was
singular. Fix: constant thresholds in the models and a 1 Gohm leak on the state node. The behavioural loop then
locked from -31 degrees to 0.09 degrees in 60 cycles.

**Band 1 could not reach 3.2 GHz.** Bring-up with the transistor line (delay_cell and bias_vi swapped together,
since the behavioural bias does not fit the transistor cell's vbn and vbp). The loop locked at vd = -0.55 V, beyond
the pump's output range, because band 1 is too fast at 3.2 GHz. Fix: the preset takes band 2.

**The detector added a systematic phase error.** Bring-up with the transistor line and xor_detector, behavioural
pump. The loop settled at +3.4 degrees (3.0 ps). Tap4 drives two detector inputs in the bring-up core, which has
no dummies, and tap3 to tap4 read 0.9 ps longer than the other stages. The full strobe puts one a and one b
detector input on every tap.

**The preset control was lost at the first cycle.** Bring-up with every loop block in transistors. The pump's
integrator started from an operating point with the clock static, where both detectors are false and the two
summing nodes sit 0.35 V apart; when the run started the integrator pulled vd from 0.25 V to near lock within two
cycles, so the run began 2.6 degrees from lock. Fix: the preset sets the two summing nodes to their common level
as well as vcp and vcn, as the pump leaves them in hold.

**The detectors added 7 ps of static phase error in the strobe.** Loop run of the whole strobe at tt and 3.2 GHz
(80 cycles, band 2) with detector B wired straight: the loop settled at -6.9 ps. Each modified XOR decides against
the mean input level, so its rise and fall asymmetry gives it an offset, and with straight wiring the two detectors'
offsets add (-3.65 ps in the pump bench). Fix: detector B takes tap8 inverted with its outputs swapped; the loop
then settled at +0.87 ps.

**The dummy detectors switched unlike the real ones.** Same run: tap3 to tap4 and tap7 to tap8 read 0.2 and 0.35 ps
longer than the other stages, because each dummy compared its tap with itself. Fix: each dummy compares its tap
with one 90 degrees away.

**The strobe's operating point did not solve.** Netlist check of the whole strobe: gmin and source stepping failed,
first in the TSPC divider, whose dynamic nodes have no dc level with the clock static, then in the 14 select flops,
whose keeper loops stall the Newton iteration. Fix: a 10 Gohm bleeder on each dynamic node of the divider, and the
loop bench starts the select flops holding their static inputs.

**The loop run at ss found no operating point.** First signoff run, loop bench at ss_0p665v_125c: gmin and source
stepping failed at t = 0. Removing groups of the strobe showed the dummy divider on end_cmos_b, whose dynamic nodes
had no start state while the real divider's had. Fix: both dividers start from state 0.

**The loop run at ff diverged.** First signoff run, loop bench at ff_0p735v_m40c: at the output converter's first
flip, 0.89 ns into the run, its nodes ran to 4 to 11 V and ngspice stopped with the time step too small. Fix: the
loop deck gives every node 1 Tohm to ground (rshunt), which draws under 1 pA; the same run then went through.

**Bare nodes stopped the kit's models.** Loop run at ff_0p735v_m40c and 1.6 GHz: "timestep too small, trouble
with node clk_p" 7.3 ns into the run, with and without rshunt. clk_p and clk_n, and the outputs of the bench's load
inverters, had no capacitance of their own; a five-inverter chain at ff with a bare last node stopped the same way
at a 1.5625 ps step and ran with 0.05 fF on it. Fix: the clock inputs carry their 1 fF bus wire and every bench gate
output 0.15 fF. The runs at ff then went through without rshunt, which the loop deck no longer sets.

**The strobe's operating point failed at ff and -40 C.** Loop deck with the co-simulated logic: gmin and source
stepping failed with and without the preset summing nodes, a smaller gmin or more steps. Fix: the run starts from
power-up (uic) as the strobe does, with the logic's reset holding the pump while the rest settles.

**Steps of T/200 stop the kit's models at 1.6 GHz.** Loop run at ff and 1.6 GHz: at 3.125 ps the run stopped within
0.4 ns of power-up, with the supply switched on at once or ramped over 0.3 or 1 ns; 2 ps stopped at 0.39 ns; 1.5625 ps
ran. Fix: no step is longer than 1.5625 ps, so a 1.6 GHz cycle costs twice the steps of a 3.2 GHz one.

**The preset fell short at ff and 1.6 GHz.** Loop run at ff_0p735v_m40c and 1.6 GHz: the model's preset aimed at
-45 deg on the fast side, because the slow side reached only 42.9 deg inside the pump's range, and the run started
at -23.5 deg, under the 30 deg that the bench needs. At ff the pump's release steps vd by 30 to 55 mV towards the
slow end (no step at tt), which moves the line about 20 deg slower, and the model's line fit does not carry that
step. A preset at the slow side's end (42.9 deg) started 64 deg out and needed 72 cycles to lock in the model, so
the run passed the bench's 60-minute time-out in CI. Fix: the fast side aims 20 deg beyond 45 (model lock 60 cycles
after release), and the slow side's end is taken only where the fast side falls short.

**Loop runs over their CPU bound.** Loop runs with the logic at tt, ss and ff: 1560 to 2520 CPU seconds against the
1200 of the plan's run-time budget. About 450 s go to the block benches that the model is fitted to, and the rest to
the transistor run at 11 to 20 s a reference cycle. Three register writes in place of four, and a run that ends once
the lock flag has held for 16 cycles, shorten each run; the bound is still missed (attempts note Loop run time).

**Steps of T/200 stopped the tt run at 1.6 GHz.** Loop at tt and 1.6 GHz, 3.125 ps steps: the time step became too
small 27.6 ns into the run, after about 1500 CPU seconds, although the same step ran through at ss. Fix: none that
holds; the 1.6 GHz runs keep the 1.5625 ps step.

**The preset wrapper released the pump during the line's start.** Loop run at tt and 1.6 GHz with the registers
preset and the reset synchroniser passed: clk_div rose at 0.02 and 1.17 reference cycles as the divider started,
and the sequencer, enabled on the first falling edge, released the pump at 1.25 cycles, before the first two cycles
that the bench leaves out. Fix: enable waits for a set number of reference cycles and the next rising edge of
clk_div, and the pump is released on the edge after.

**An early release moved the settling comparison at ss.** Sign-off loop run at ss and 3.2 GHz with the pump
released 6.6 reference cycles in: the line in band 0 still moved by 1 to 5 degrees a cycle from power-up, the loop
started at +52.3 degrees where the preset aimed at +45, its first four cycles gained only 10 degrees, and its
settling differed from the model's by 28.7% where the release at 18.5 cycles gave 10.7%. At tt the same change
moved it from 17.8 to 18.4%. Fix: enable waits for 13 reference cycles, so the pump is released 18.5 cycles in as
with the register writes.

**The synchronisers' reset value read as an in-window sample.** Same wrapper, icarus alone: released on the first
rising edge after reset, the sequencer's first sample was the early and late synchronisers' reset value, both low,
so a run with LOCK_COUNT of 1 flagged lock before the strobe had been sampled. Fix: release comes one edge after
enable, so the first sample is one that the synchronisers took from the strobe.

**A short run from the lock control measured the pump's release, not the loop.** Loop runs of 20 reference cycles
from the model's lock control moved by a small step (attempts note Sign-off run time): the band switch at release
and the pump's own release transient moved the error by more than the step. Fix: the ripple run, which starts at the
lock control, holds the line in its band and the pump at its trim from time zero; no sign-off run uses such a short
run.

**The two-run form's short run kept the start's transients.** Loop bench at 1.6 GHz in the two-run form, 24
reference cycles from power-up, released 10 or 20 degrees from the line's lock control: the pump's release took a
third of the step in one cycle and the bias was still settling at the end, so the retention fitted to the short
sequence lay 9 to 26% from the model's at tt and ss where the whole form agrees within 4.4%. The strobe's operating
point, which would have removed the power-up, does not solve. Fix: none; the sign-off run keeps the whole form at
1.6 GHz (attempts note Loop run time).

## Logic

**Icarus took no packed array parameters.** iverilog -g2012: "sorry: packed array parameters are not supported
yet". Fix: the TRIM_BAND reset values as one flat vector.

**Icarus widened always_comb sensitivity.** Constant bit-selects in always_comb drew "sorry" in code_map and the
register block. Fix: continuous assigns in code_map and an unpacked TRIM_BAND array.

**A combinational loop on the decision edge.** Verilator UNOPTFLAT: the next band fed the scale lookup and the trim
in one always_comb. Fix: the kept band in its own assign.

**A failed count failed the next search.** tests/test_rtl.py, test_search_after_failed_count: with rc_start 16
cycles into the search, a failed count's flag outlived clearing enable. Fix: the counter clears its flags while
rc_start is low.

**An rc_done already high wrapped the count.** tests/test_rtl.py, test_rc_done_already_high: seen at cycle 0, the
count minus one wrapped to 127, the never-fired reading. Fix: the count stops at 0.

**The activity table never appeared.** d_cosim deck with the loop's wrapper: ngspice ends a co-simulation without
reaching $finish, so a final block never ran. Fix: the wrapper rewrites the table on every rising edge of clk.

**The activity plusarg broke the deck.** ngspice read `+activity=FILE` in sim_args as a parameter expression. Fix:
the plusarg is `+activity+FILE`.

**Constant ports read a duty of 0.** A level set by a declaration raises no event in Icarus. Fix: each port's
watcher also runs once at time zero.

**Reset is released at time zero in co-simulation.** The bridge takes clk_div from unknown to low at the start,
which Icarus counts as a falling edge, so the wrapper's reset is released then and not a logic cycle in. The runs
measure the release from the force lines, so no figure depends on it; the wrapper's comment says so.

**The trim path missed the slow library by 0.6 ns.** Flow run with rvt cells only: the path from the sequencer's
state through the kept band, the TRIM_BAND lookup, the 7 by 8 product, the rounding and the clamp into trim took
1.80 ns in the synthesised netlist at the slow library against the 1.25 ns cycle. Repair reached -0.52 ns after
the clock tree, and the routed slack with the derate was -0.600 ns. With lvt cells added, repair at the floorplan
stopped at -0.23 ns. Fix: the flow maps the logic to slvt cells, and so does the synthesis that the loop's power
estimate reads. The routed slack is 28.2 ps. A register between the product and the clamp would let the logic keep
rvt cells, at one logic cycle more before release.

**Synthesis ran without the clock period.** The stock flow takes ABC's period from the SDC with a pattern that
reads `set clk_period N` or `-period N`, and the first SDC wrote `-period $period`, so no period reached ABC. Fix:
the SDC names its variable clk_period.

**The read path had 7 ps.** Flow run with register bus budgets of 40% of the cycle in and out: reg_rdata is
combinational from reg_addr, so the read multiplexer had 250 ps, and the routed slack with the derate was 7.2 ps.
Fix: 30% each way.

## Model

**The pump table was read across bands.** Model step at 3.2 GHz with nominal parameters: retention 0.93 against 0.56
from the loop equation. In Verilator 5.046 six queues of reals filled with push_back behaved as one. Fix: one flat
table indexed by band and trim.

**The enable write was lost after reset.** MODE written one cycle after rst_n rose, while the reset synchroniser
still held the registers, so the search never started. Fix: benches wait two logic cycles before the first write.

**The control moved before reset let go.** The logic's outputs are zero until its first clock, and the pump
integrated for two reference cycles. Fix: the benches preset the control after reset.

**The drift-end table reversed at saturated ends.** Model bench at tt, line scaled to the drift ends. Fix: the ends
are measured at vd 0 and at the rails, and the scaled table is held flat outward from its middle.

**Placeholder band scales saturated the trim.** Model bench with TRIM_BAND of 64 to 236: trim 31 everywhere and
fref/bw of 8.4 to 10.9 at tt. Fix: TRIM_BAND from tools/trim_table.py, 22 to 78, giving 28.6 to 40.1 over the corners.

**The model settled faster than the transistors at 1.6 GHz.** Whole sign-off run, loop at ss and 1.6 GHz, after the
detectors were sized for mismatch: the transistors took 13.8 cycles to 10% of the preset error and the model 10.8,
22% apart. The pump bench, at its 3.2 GHz taps, measured the detectors' steering gain at 1.38 of the law, and at
1.6 GHz it measures 1.00, because the wider limiter's pulses widen more than the taps' spacing at the shorter period.
Fix: the loop bench characterises the pump at its own reference, and the model bench at 1.6 and 3.2 GHz, with the
gain taken straight between the two by period (1.048 and 1.293 at tt, `benches/block/pump.py characterise --corner
tt --fref F`). At 3.2 GHz the transistors still settle faster than the model (17.8% at tt, and 44% at tt with doubled
wire loads, where no row judges it), because the pump bench's taps are not the line's own.

**The open loop's steering gain made the model slower still at 3.2 GHz.** The review's fix for the model's steering
gain was built as an open-loop bench (`make open-loop`): the line, detectors and pump of the detector bench's deck,
the line's bias held either side of lock and the pump's outputs free, its net change of vd a reference cycle read
over cycles 2 to 5. At tt and band 1, trim 3, 3.2 GHz it gives a loop gain of 0.217 a cycle (line 0.448 ps/mV, pump
0.484 mV a cycle per ps), where the model with the pump bench's gain has 0.236 and the whole transistor loop of the
CI run of d8a5f00 keeps 0.722 of its error a cycle near lock, a gain of 0.278. A steering gain fitted to the open
loop (1.19 where the pump bench gives 1.29) moved that run's model settling from 10.2 to 11.1 cycles against the
transistors' 8.73, 27% apart where 20% is allowed; at tt and 1.6 GHz it moved the model from 5.8% slow to 5.3% fast.
The same deck closed, started in lock and kicked by 10 mV of vd (a run on the detector bench's deck outside the
project's benches), keeps 0.71 a cycle at 3.2 GHz and 0.82 at 1.6 GHz,
as the whole strobe does (0.722 and 0.817; the kick moves the integrator's outputs, and the ratio holds from
the third cycle to the twelfth), so the gain that the model lacks lies in the closed loop's dynamics of
the line, detectors and pump, not in the strobe's other loads and not in the held gain. In the kicked run the deviation of vd fell to 0.935 of
the kick in the first cycle and by 0.72 a cycle from the fourth, and the end tap's error reached its static share
of the kick only one cycle after it: the line lags its control, which the model, setting the line's delay from
the cycle's own control, does not; whether that lag carries the missing gain is not shown. Not fixed: the model keeps
the pump bench's gain, and model_steering_gain stands in signoff/pending.

**The model steered faster than the transistors away from lock.** Loop bench at tt (`benches/loop.py --corner
tt_0p70v_25c --fref F`, schematic, C at 100 fF, band 1, trim 3 at 3.2 GHz and band 4, trim 3 at 1.6 GHz), the
retention fitted from 20 degrees of the final error: transistors 0.7268 and 0.8142, model 0.6769 and 0.7439,
18.3% and 37.9% apart in 1 - r. The transistors' error fell by the same ratio within 0.3% from 20 degrees down,
while the model's fell by 0.75 a cycle above 5 degrees and by 0.80 near lock. Its line, interpolated between
tuning levels 117 mV apart, has 16% more delay gain times ibias 32 to 52 mV from the lock control than at it (band
4). Read from 10 degrees, the same runs give 10.4% and 2.2%, but the start of the fit stays at 20 degrees, where it
was set before these runs, because the row is there to catch such a model. Not fixed: the next attempt
characterises the kept band's line at levels near the lock control (attempts note Loop lag). Fix: the kept band
runs at every 24th of the tuning range. Line bench at tt, band 4, 15 mV apart: between -0.19 and -0.13 V the
line's delay gain times ibias stays within 2% of its value at lock, where the cubic through 117 mV levels gave up
to 1.25 of it.

**The step bench's samples took in the pump's ripple.** Loop bench at tt and 1.6 GHz with the kept band's fine
line, C at 250 fF: the model kept 0.841 a cycle near lock against the transistors' 0.857, 11% apart in 1 - r,
with the step bench's lag of 0.618 cycles. The step bench read the pump's output at each cycle's start. That
output carries a ripple of about 2 mV in two bursts a cycle, which a moved tap edge shifts in time, so a sample
takes in the shift while the cycle's mean does not, and the model's control is the mean of a held cycle. Fix: the
fit takes the change of the output's cycle mean. The lags at tt became 0.233 and 0.606 cycles at 1.6 and 3.2 GHz.
A first fix that kept the samples and subtracted where in the cycle the output moves was not taken: at ss and 3.2
GHz the ripple put that share at -0.43 of a cycle.

**The model decays faster than the transistors at ss and 3.2 GHz.** CI run of 0855cdc, loop at ss and 3.2 GHz
(band 1, trim 21, lock control -0.05 V): the model keeps 0.820 a cycle near lock and the transistors 0.857, 25.8%
apart in 1 - r, with the step point's held gain of 0.1425 and lag of 1.000 cycle. Without mismatch the transistors
keep 0.854, so the detector seed is not the cause. The transistors decay as that gain would with no lag. Not fixed:
retention_agreement stands in signoff/pending (attempts note Loop lag).

**The trim clamped at 0 with C at 100 fF.** Trim table on the model bench's inputs at tt, ss and ff (C at 100 fF):
12 judged rows clamped at trim 0, band 2 at every corner with TRIM_BAND 0 (m - 8 = -8), since trim 0 already
gave fref/bw 21 to 57 there. The trim cannot lower Icp under i1 8 / 64. Fix: C at 250 fF, with the scales 45 to 168
in place of 22 to 78; ff's lowest count then lands at trim 8 and the highest trim at ss is 22. The pump bench's force segments,
the detector bench's trim (31, the gain a cycle that trim 8 gave at 100 fF) and the trim of the force checks (31)
follow.

**The force ramp did not reach its rail with C at 250 fF.** Pump bench at tt: "the ramp never slowed to its rail",
since 2.5 ns of force at 0.28 V/ns moves vd 0.7 V. Fix: force segments of 6.5 and 9.0 ns.

**The model bench's shares hid their function.** Model bench at tt, ss and ff: UnboundLocalError in
bandwidth_figures, whose list of 1 - r at the lag's shares took the name of the shares function. Fix: renamed; the
model bench's tests did not reach bandwidth_figures.

**The step deck stopped short at 2.3 GHz.** Loop bench at ff and 2.3 GHz: "the run covers 0.000 to 6.087 ns,
0.000 to 6.087 ns asked for", since the deck's period was written to 7 figures and fourteen of them fell 1.6e-8
short of the cycles asked for. Fix: the period is written to 13 figures (tests/test_open_loop.py).

**A saturated line failed the trim table.** Trim table on the ff inputs: "line band 0: delay does not fall with vd",
the slow rail reading 0.0003 ps less than -0.35 V. Fix: a rail within 0.2% past the end of the tuning range is held
flat, and a rail 1% past still fails (tests/test_trim_table.py).

## Delay line

**vbp settled slowly.** Line bench after a control step: with 20 fF on vbp and a 15 uA amplifier the time constant
was 0.7 ns and the delay still moved 2 ns later. Fix: 2 fF and a 40 uA amplifier, settling within 0.5 ns.

**The band steps were too small.** First tuning run: the switched capacitors added less delay per fF than estimated,
the steps were 1.16 to 1.26 and the slowest band ended at 1.02 GHz. Fix: capacitors of 1.95 to 4.7 fF, steps of 1.30.

**The reference of bias_vi was mismatched.** Its reference device had 11 fins against a resistor ratio of 4.87, so
the current at vd = 0 moved with the common mode. Fix: both ratios 5.

**The new reference stayed on.** bias_vi with a reference held over supply: the start-up's pull-down beat its
pull-up and kept injecting current, and the tail moved +-9% for +-5% supply. Fix: the start-up senses the reference
voltage against a 1 Mohm trickle.

**The reference still followed vdd by +-2.8%.** The mirror output had only 0.14 V of headroom. Fix: a 48-fin
weak-inversion follower and a 16-fin 84 nm mirror, +-1.0%.

**The slow end was lost at ss and 125 C.** The diode halves of the loads carried the whole slow-end current, the
replica lost the low level and the current ratio was 2.08. Fix: loads of 4 and 12 fins.

**Tail copies read 12% low at ss and vd +0.35 V.** The master sat at another drain voltage than the cell tails. Fix:
master and ibias copy under an input-like device, and 16-fin slvt tails.

**Band steps of 1.43 with the real tap loads.** Fix: capacitors retuned to 1.35 to 3.85 fF.

**Line levels stopped at steps of 3 to 4 ps.** The converter outputs had no wire load in the deck. Fix: 0.15 fF on
them, a 2 ps step, and a failed level run again at half the step.

**The larger line's band bits switched three cycles late.** Loop bench at ss_0p665v_125c and 3.2 GHz with the cell
and bias at sixteen times their size: the logic sets band 1 at release, and its 2-fin output took about three
reference cycles to raise bt1 on the line's sixteen-fold band switches. The line stayed in band 0 for the first
cycle after release, the end tap read 5.94 degrees where the preset aimed at 45, and the bench refused the run.
Fix: band_buffer, two inverters on each band bit inside delay_line, sized for the ten cells' switches. The same
run then started 44.6 degrees out and settled within 6.8% of the model (CI run of 0e8fe70).

**The line bench's operating point failed at ss with the band buffer.** The bench takes band 0's operating point
as nodesets for every band, which held the band bus against its buffer in band 1; without nodesets on the bus the
transient operating point failed at the buffer's middle node. Fix: the band bus and the buffers' middle nodes take
nodesets from each band's own bits.

**A first-size steering pair slowed the larger bias.** With the steering pair of bias_vi and its sinks kept at first
size and a 40:1 mirror into the master, the detector bench's shared retention at ss ran to the edge of its fit
(0.98 a cycle, against 0.826 with the pair scaled), because the steer node then carries the mirror's 480 fins behind
a 12-fin diode. Not taken: the pair is scaled with the rest of the bias.

## Detectors and pump

**The XOR leaked through its output device.** Pump bench: inputs of 4 fins at 40 uA let 11 of the 40 uA through the
output device and the gain fell to 1.42 mV/ns per ps. Fix: 8-fin inputs at 30 uA.

**The integrator slewed.** Force ramp: a 20 uA first stage into 40 fF gave 0.46 V/ns where 0.63 was expected. Fix:
40 uA and 30 fF.

**The detectors steered only 0.69 of the current at ss.** Pump bench at ss: the detector core decided against the
mean of its inputs and swung only +-0.07 V. Fix: a limiter stage in xor_detector.

**The pump fell short of its law.** DC law at trim 31, 140 uA, tt: the pump current was 0.32 of the law and the
summing nodes fell to 0.1 V over 5 kohm of degeneration. Fix: common-mode feedback to 0.73 vdd, 1 kohm, a doubled
mirror.

**The hold leaked at ss.** Hold bench at ss with a small pump current: vd drifted 50 mV/ns, because slvt standing
sources in triode leaked more than the pump current at 125 C. Fix: the feedback and lvt sources; rvt trim switches
for the 24% excess of lvt switch leakage at the smallest current.

**The summing nodes parted in hold.** Hold at ss, vd -0.35 V: 4.5 mV apart. Fix: 42 nm length and wider first and
output stages, 1.9 mV.

**The RC timer restarted short and tripped early.** rc bench: a 2-fin discharge left 15 mV (restart 1.6% short), the
comparator tripped 2% early at 125 C, and a 2-fin pair gave about 4% offset a sigma. Fix: a 36-fin discharge switch,
a second stage at the mirror's current density, a 64-fin pair and 300 fF.

**Mismatch was over its allocation.** Pump bench with seeded threshold offsets: standing sources of 16 fins gave
1.0 ps per sigma, steering pairs of 4 fins 0.83 ps, and 50 kohm common-mode sensing 0.39 ps per 5 mV of amplifier
offset. Fix: 48-fin sources with 5 kohm degeneration, 12-fin pairs, and 200 kohm sensing into an 8-fin pair.

**The detectors and pump miss the static phase error with mismatch.** Detector bench at 3.2 GHz, every corner, on
the line's own taps: the worst of three seeds settles 4.1 ps (ff) to 7.4 ps (ss) from lock against the
specification's 3 ps, and the nominal offset is 0.6 to 1.8 ps. The pump bench, driven by its own taps, had read
well under 3 ps. Cause: the limiter decides on the core's slow 0.09 V swing (about 1.2 ps a sigma), the core's
inputs compare single taps against their mean level, and the standing sources of 192 fins carry about 1 ps a sigma.
Not fixed: twice the current and larger devices halve the seeds' spread (4.3 ps at ss) and leave the nominal offset
(attempts note Static phase error with mismatch).

**A seed applied to a locked state disturbed the loop.** Detector bench, seeds started from the nominal's state
with every node preset: the mismatched blocks' own nodes settle over the first two cycles and kick the end tap by up
to 4 ps, and at ff by more. Fix: each seed's shift is taken against the nominal's own continuation from the same
state, the first two cycles are left out, and the shift is fitted with one retention for all seeds.

**A restart with uic jumped the line by 60 ps.** Detector bench, state restored with uic: the kit's devices have
internal nodes that .ic cannot reach. Fix: .ic without uic, so the operating point solves those nodes around the
preset ones and the restart continues the run to within 0.01 ps.

**The detector bench read the nominal at ss before it had settled.** Detector bench at ss_0p665v_125c, 14 preset
cycles then 12: the nominal's error fell from +3.49 to +1.42 ps over the 12 cycles, by 0.06 ps in the last, so
the nominal and every seed's offset (the nominal's last error plus the seed's fitted shift) carried about 0.4 ps of
the nominal's own settling; the CI run of 0e8fe70 shows the same at ss (+2.35 to +1.47 ps). Cause: the preset
starts from the line bench's lock control, a few ps from lock, and at ss the loop keeps about 0.9 of an error a
cycle. Fix: 40 preset cycles, after which the nominal moved by under 0.01 ps a cycle (+1.30 ps at ss, and worst
seed +2.10 ps, against +1.47 and +2.27 ps after 14).

**Halving the detectors' sources and core pairs raised the worst fixed seed past detector_offset.** Detector bench
at tt with the sources at four times their fins and length and the core pairs at 64 fins: the spread's sigma fell
from 3.26 to 1.89 ps, but seed alder settled +2.59 ps from lock (+1.35 before), and with the core at 120 uA
+2.78 ps. On alder's die the core pairs' term (-1.74 ps at tt) and the limiter's (+1.67 ps) had cancelled; halving
the first left the second. Fix: the limiter pair at 192 fins on a 120 uA tail, so that its term fell with the
others (+1.09 ps), and every source degenerated; alder then read +1.55, +2.41 and +1.40 ps at tt, ss and ff. Part
of attempt 1 of Die static error, which was not taken.

**A larger limiter moved the steering gain apart over the corners.** Open-loop deck, pump slope with a 192-fin
limiter pair on its 60 uA tail and the pump's larger steering pairs: ss fell to 0.79 and ff rose to 1.12 of tt's,
where they had been within 2%, so no one capacitor could hold the loop gain at all three corners. Cause: the larger
pair's gate slowed the limiter's output more at the slow corner. Fix: the limiter's tail at 120 uA with its loads
halved, the same swing; the slopes then lay within 7% of tt's, and with the integrating capacitors at 128 fF each
corner's slope lies within 5% of the first design's (0.693, 0.635 and 0.652 against 0.662, 0.664 and 0.671 mV a
cycle per ps at tt, ss and ff) and the loop gain a cycle, with the line's slope, within 8.3%. Part of attempt 1 of
Die static error, which was not taken.

**The detectors and pump sized for a whole die broke two loop rows.** CI on a clean clone of 75478f7: with the
detectors' sources degenerated, the core and limiter on 120 uA, the pump's larger sources and steering pairs and
128 fF, die_static_error read 2.70 and 2.77 ps at tt and ss, but bandwidth read fref/19.0 at tt (at least 20) and
model_agreement 20.4% at ss and 3.2 GHz (at most 20). Cause: C was raised to hold the open loop's rate a ps, but
the model's bandwidth takes the pump bench's steering gain, which rose more on that bench's own taps, and the closed
loop at ss slowed (retention 0.896 against 0.829) where the open loop's rate did not. Not taken (attempts note Die
static error).

## Selector

**The composed DNL and INL miss at every corner.** `make selector-composed` over seeds one to three: DNL up to
+0.623 / -0.656 LSB and INL up to +2.545 / -2.630 LSB. With seed one the INL is the line's split ramped along the
taps, as in the walk; with seed three the detectors and pump hold the end tap about 7 ps from lock as well, and its
INL is the worst at every corner. The line was later sized for its split (attempts note Line split), and the
detectors and pump in part for a whole die (attempts note Die static error; die_static_error in signoff/pending).

**The line's split is its cells' offset, up to 12.8 ps.** `make selector-lock` at tt, ss and ff, the line locked at
3.2 GHz with every leaf's mismatch: the end tap's rising error less its falling error is under 0.2 ps without
mismatch and -9.1 to -12.8 ps with seed one, against the 5 ps that INL needs. Cause: the delay cells' own offset
(10-fin input pair, 4-fin diode loads) moves each tap's rising and falling crossings apart, and the detectors,
averaging both edges, hold only their mean. With seed one at tt on the line cells alone the split is -10.36 ps,
of which the input pairs give -5.43 ps, the loads (diode and biased halves) -4.90, the tail +0.09 and the band
switches under 0.1 (runs of the first step's deck with only that group's offsets kept, outside the project's
benches), so both the pairs and the loads need about seven times their fins for 5 ps at ff. Not fixed: the cells
are not yet sized for it (line_split in signoff/pending, attempts note Line split).

**The larger cell slowed the bias nodes into the loop.** The delay cell at eight times its size, with a fixed load
that kept every band within 2%, cut seed one's split to -3.6 / -3.1 / -4.4 ps at tt / ss / ff, but the detector
bench's loop then kept 0.93 of its error a cycle at tt (0.67 before) and ran its fit to the edge at ss. Cause: the
cells' tails and loads put eight times their gate capacitance on vbn and vbp, and bias_vi drives both with the
currents that the first-size cells needed. The vbp amplifier at eight times its size recovered tt only. Fix, on
a branch not yet taken: bias_vi scaled with the cells in fins, currents, resistors and filter capacitors, with the
pump's current copy kept at a first-size tail. With both at sixteen times their size the retention is 0.670,
0.826 and 0.660 at tt, ss and ff (0.67, 0.8265 and 0.6625 with the first-size line) and seed one's split -2.4,
-2.1 and -3.0 ps, but the loop at ss and 3.2 GHz still settled 48% slower than the model (attempts note Line split,
attempt 2).

**The replayed taps cut every time step.** Selector bench, second step, taps replayed as PWL sources of the
recorded period: each of the 213 samples a period is a breakpoint, and ngspice cuts its step after each, so the
run took about 970 time points a period where its longest step allows 200, 545 CPU seconds a seed. Fix: each tap
is the Fourier series of its record (40 harmonics, within 0.6 mV of it), which sets no breakpoints. A seed's second
step now takes 197 to 260 CPU seconds at 256 steps a period, and seed one's DNL and INL at tt and ss moved by at
most 0.011 LSB.

**The replay stopped on a step too small at a select node.** Same bench, seed one at ff: with the Fourier taps
the run stopped on a step too small at osel0_q, the odd tree's first select behind its 1 kohm, at 3.135 ns with
200 steps a period and at 17.18 ns with 256, the second time with that select quiet. A voltage tolerance of 10 uV
did not help, and a current tolerance of 100 pA moved the stop to 17.50 ns. A rerun at 320 and then 400 steps a
period got through, but the printed stop quoted ngspice, so the sign-off run of 1b2cb48 took no value from the ff
run. The deck ran through with the selects behind 100 ohm in place of 1 kohm, and with Gear integration, so the
stiff node of 1 kohm and the gates of both trees' switches was the trouble. Fix: each select and weight is driven
by a select_inverter, which is as strong as the retime flop's output that drives it in the strobe, and the replay
runs once at 256 steps a period with the default tolerances. Seed one at ff ran through in 96 CPU seconds of
replay, where the replays behind 1 kohm took 197 to 260 at 256 steps a period, and its DNL and INL moved by
at most 0.01 LSB
(`make selector-composed CORNER=ff`, commit dac9438, schematic).

**The interpolation steps bow by +-0.2 LSB.** Selector bench, replays of the nominal lock at tt, ss and ff: the
eight steps fall evenly from about +0.16 to -0.21 LSB with either tree leading. Cause: the tree's two-pole edge
crosses zero past its steepest point, so the two inputs are weighed at unequal slopes, and one thermometer code of
unit weights cannot correct a bow that is the same in both orientations. Not fixed (attempts note DNL).

**Larger interpolator pairs pull the trees apart.** With 8-fin input pairs the odd and even phase spacings
alternate by +-3.5% without mismatch, and the bow grows to -0.30 LSB at the last step. Cause: the pairs' larger
capacitance couples the output back into the tree that is not leading. Not taken (attempts note DNL).

**The replay stopped at a select node with the larger interpolator.** The composed bench at ff with seed three and
the 8-fin interpolator stopped on a step too small at osel0_q at 11.37 ns, with the selects driven by select
inverters at 256 steps a period, and ran through at 320. The interpolator as built runs through at every corner
and seed at 256. Not fixed: the select node with both trees' switch gates stays the stiffest node of the replay.

**The replay stopped at a select node on a die of the sized detectors.** Selector bench in the CI run of 75478f7
(attempt 1 of Die static error), ff, seed three: the replay stopped on a step too small at osel0_q at 19.52 ns at
256 steps a period, so the sign-off run took no DNL, INL, split or die error from ff and failed. The same replay at
320 steps a period ran through (DNL +0.423 / -0.443 LSB, INL +1.030 / -1.294 LSB, from that run's recorded taps).
Cause: the stiff select node, as above, with that die's taps. Fix: a replay that stops on a step too small is
repeated at 320 and then 400 steps a period, and the count used is printed with the seed.

**The walk and the composed bench differ at the tree paths' codes.** The walk at ff with seed one (`make selector`,
9,178 CPU seconds at 4e35c0c and 4,961 at d83c6d2, the same figures) and the composed bench on the same die agree
on the extremes (DNL +0.407 / -0.458 against +0.458 / -0.490 LSB, INL +2.066 / -2.049 against +2.061 / -2.005 LSB
with the selects driven by select inverters, 70e4ad9) but differ code by code by up to +0.126 LSB of DNL at code
64 and -0.189 LSB of INL at code 76, against the 0.05 and 0.1 LSB that the plan asks (+0.137 and -0.195 LSB with
the selects behind 1 kohm). Codes 0 to 56 agree within 0.045 and 0.054 LSB, and from code 57 the INL difference
swings by about +-0.17 LSB with a period of 16 codes. The walk's end tap stays within -5.70 to -5.73 degrees at the
last edge of every code, so a lock that moves with the code is ruled out, and the 0.5 degree range over the sweep
falls between codes. Not fixed: the cause is not found (selector_walk_agreement in signoff/pending).

**The larger line's budget failed its quiet-edge check.** The noise budget with the line at sixteen times its size,
at ss with doubled wire loads, stopped on its own check that the quiet edges of the odd tree form a periodic train
(23 fs off); at tt and ff with doubled wire loads and at every corner at 1x it ran (0.82, 1.56 and 0.59 ps). The
two quiet edges before the first kick (cycles 2 and 3) sat +22.2 and -22.7 fs off the train, and those after the
last kick within 1.1 fs, because vbn was still falling from its operating point once the path switched (325.92 mV
at the start, 325.62 mV at cycle 4, within 0.02 mV after). Fix: the kicks start at cycle 6 and the quiet edges
before them at cycle 3.5, the same two edges and tolerance two cycles later; the run then gave 1.92 ps.

**A die's detectors and pump can hold the loop 9 ps from lock.** Same runs: with seed three on the detectors, pump,
line and muxes, the mean of the end tap's rising and falling errors is +9.0 ps at tt, +9.4 at ss and +9.5 at ff, and
the rising edge alone +6.8 to +7.3 ps, where static_phase_error allows 3. Its detectors alone (the limiter pair
Nlp of detector a at +2.7 sigma, the PMOS source Nps of detector b at -2.2 sigma) move the lock by 5.25 ps at tt,
and its pump alone by 2.07 ps. The detector bench's three seeds move it by at most 1.42 ps at tt, so the three seeds
on which the loop rows are judged understate the spread of the detectors' offset. Fixed in part: the detectors and
pump sized for the spread that the spread bench measures, which cut seed three's summed shift to +2.3 to +3.4 ps
(attempts note Die static error; die_static_error in signoff/pending).

**INL missed 2 LSB at ff.** Selector bench at ff_0p735v_m40c, seed one, 128 codes and the wrap: INL +1.740 /
-2.336 LSB. The INL falls over the first half of the turn, where the strobe follows the taps' rising edges, steps
at code 64, where the trees invert, and climbs over the second half. The end tap's rising edge sat 7.3 to 7.9
degrees early while the detectors, which average both edges, held the loop at lock, so the line's own mismatch
between rising and falling delay accumulates along the taps into a ramp of about 5.6 ps. Not fixed: the line cells
would need sizing for mismatch of their rise against their fall, as the detectors were, and the selector bench
then run again at every corner (signoff/pending, inl).

**The mux input load followed the select.** mux2 input capacitance bench: with the idle pair dumped to vdd the
input read 0.184 fF in one state and 0.143 fF in the other with the input held high. Fix: the idle pair is dumped
into a replica of the output load.

**The interpolation steps were curved.** Interpolator bench: a one-pole 57 ps tree edge into undegenerated pairs
gave steps falling from 2.90 to 1.67 ps (-0.32 LSB). Fix: degenerated pairs and a two-pole 72 ps edge, about
+-0.2 LSB.

**The swing died through the tree.** Tree bench at ss, 125 C with passives at 0.8: mux2 gain was below one and the
swing fell from 0.21 V to 0.071 V over four stages. Fix: 8-fin pairs, slvt tails and bias diode; the interpolator
output keeps 0.11 V there.

**The shaping capacitors left the operating point singular.** MOS capacitors with every terminal on vss. Fix: a
1 Mohm trickle from vdd through their channels.

**Code 0 averaged the loop's settling.** Selector bench, codes 0 to 15 at tt: code 0 is held from reset, and its
delay took in 29 edges from the settling. Fix: its edges count only in the logic cycle before the first step.

**Every instance of a leaf drew the same offsets.** Selector bench: the draw is seeded by seed and subcircuit, so the
16 mux2 cells shared theirs. Fix: a seed string for each instance path, and each instance its own copy. The
edge_shaper's fin count is a parameter, which the draw cannot read, so its instances get their fin counts written in
first.

**The line's mismatch sets INL.** Selector bench, seed one at tt: with offsets on the line cells the end tap's rising
edge locked about 5 ps early (-5.9 degrees), and INL fell to -1.87 LSB at code 56 and rose to +1.66 at code 119, a
sawtooth of the rising against the falling delay, which the detectors average. Not fixed: the other seeds and corners
are not run.

**The input capacitance decks could print a stale figure.** Known-answer test of selector_interpolator_cin.sp with
a stand-in interpolator whose operating point fails once the weights are high: ngspice exited with 1, but the deck
printed the no-unit figure (0.3 fF) again as the all-unit one. Cause: a failed ac leaves the last ac plot current,
and the deck read its branch current. Fix: both input capacitance decks (mux2 and interpolator) clear the plots
before each ac, preset cin to -1 and stop with measure_failed if the analysis left it there. The transistor figures are
unchanged (0.2833 and 0.2836 fF for mux2 at tt).

## Noise budget

**The output buffer has no operating point between the rails.** Budget bench, .dc of cml_to_cmos at tt: the sweep
stopped at the trip point, because the buffer's latch has no stable point there. Fix: its noise is referred to its
input pair, held within 0.1 V.

**Kicks scattered over the cycle doubled some sensitivities.** Budget bench at tt: two kicks 22 ps apart fell before
one edge. Fix: the kicks' phases rise from cycle to cycle, so no edge follows two kicks.

**A kick just behind an edge failed the run.** Whole sign-off run, budget at ss on the resized detectors: a kick
3 fs after a tap0 edge found the next edge a period and 7.6 fs later, which the measurement took for a missing
edge, and then for a phase beyond the period. Fix: the next edge may come up to a tenth of a period late, and the
phase of such a kick is the whole period.

**Bias noise referred to vcp read high.** Budget bench: referring bias_vi's noise through a gain that falls at high
frequency overstated it. Fix: vbn's own noise over the low-frequency gain from vcp to vbn.

**The ff path deck stopped on the first clock edges.** Budget bench at ff, 1.5625 ps steps: the time step became too
small at clk_p. Fix: the run is repeated at 1 ps, and every later run at that corner uses 1 ps.

## Clocked blocks

**The flop's operating point failed at ff and -40 C.** Clocked-inverter keepers left a node inside the keeper stack
floating. Fix: keepers of an inverter and a pass gate.

**The window was too narrow.** Phase window bench: edges of +-2.2 ps at tt, +-1.2 ps at ss and +-0.4 ps at ff against
a 5 ps window_delay, because 2-fin clock inverters in the flop sampled late. Fix: stronger clock inverters, and the
window_delay sized on the measured edges.

**The window grew with wire load.** With doubled wire loads the ss window grew from 7.3 to 11.7 ps, beyond the 8 ps
that the band search allows, because wire dominated the small devices. Fix: larger devices, 6.2 ps and 7.6 ps with
doubled wire.

## Crossings

**The pump and detector benches found no operating point at ss and -40 C.** `make crossings`, ss at -40 C: the
pump bench's dc law deck lost 2 or 3 of its 25 settings to "timestep too small" at node ibd after gmin and source
stepping, and which settings failed changed with the order of the runs and with a nodeset on ibd. The detector
bench's preset run failed its operating point at clk_p. At ff with passives at 1.2 one law setting failed the same
way. Run one setting a deck, every setting that failed solved at the next guess of the summing nodes (0.76 vdd in
place of 0.73), three at ss and -40 C and one at ff with passives at 1.2, and the preset solved at 0.76 or 0.65 vdd,
or with rshunt. The pump bench's transient decks at ss and -40 C needed the same second guess, which they already
take. Fix: the law deck takes the summing-node level as a parameter, and when the deck of every setting fails the pump
bench runs each setting alone, so that a failed one takes the other levels as the transient decks do; the detector
bench retries its runs at the same levels. Both benches then ran at every crossing. At the sign-off corners the
first deck solves, and the pump bench's figures at tt are unchanged.

**The pump's decks lost their operating point at ss and -40 C at every guess.** Pump bench at ss and -40 C with
the line at sixteen times its first size: the hold decks at vd of -0.35 and +0.35 V failed gmin, source and
transient stepping at all three summing-node guesses, and Newton left the bench's reference diode (ibd) at nan. A
shunt of 1 Tohm on any one of two dozen nodes let the deck solve, and on all of them it failed, so the failure is a
Newton path, not a floating node. A nodeset of the reference diode and the pump's ibias at vdd/2 let every hold deck
solve at the first guess, but the batched dc law deck there still lost 2 to 7 of its 25 settings at any guess, with
ibd at nan and a singular matrix at the thermal node of the integrator's output device, which a nodeset of the
amplifier's nodes, a larger gmin or another summing level did not cure. With the law's per-setting fallback removed
as well, the fault that halves the pump's input diode stopped the model bench at ff in the batched law deck, so the
fault was no catch (CI run of 732d60d). Fix: none yet; the decks and the fallback are as before, and the guess that
the runs reach is now a figure (pump_operating_point in signoff/pending).

**The pump bench steered 0.79 of the law at ss with passives at 0.8.** Pump bench at ss_0p665v_125c with res_scale
and cap_scale at 0.8: steering gain 0.791, against 1.380 at ss. With the detectors' own resistors and capacitors at
1.2 it read 0.864, and with the pump's at 1.2 it read 0.797, so most of the fall comes from the bench's own tap
stage, whose 1.9 kohm and 4 fF loads follow the passives (found by elimination; the tap stage alone was not run at
1.2). The model takes this gain, and the model bench there gave fref/bw of 62.3 to 83.4. On the line's own taps
the loop of line, bias, detectors and pump (`pump.py loopgain --band 3 --trim 3 --vd0 -0.16`) kept 0.8465 of its
error a cycle, fref/bw 37.7, where the model gives 68.3 at the same band and trim. Cause: the model's steering
gain comes from the pump bench's taps and not the line's (signoff/pending, corner_crossings). Proposed fix:
the steering gain that the model takes is measured on the line's own taps, as the detector bench does. Not fixed.

**The detectors' offset with mismatch grew with the passives crossed.** Detector bench at 3.2 GHz: at ss with
passives at 0.8 the worst seed (alder) settled +3.57 ps from lock, and at ff with passives at 1.2 the worst seed
(cedar) +4.46 ps, against detector_offset's 2.5 ps; without mismatch they settle +2.08 and +0.77 ps. At ff with
1.2, cedar continued for 36 cycles from the bench's own locked state settles at +4.75 ps (nominal +0.67 ps). Its
draw on detector a alone gives +5.45 ps, on detector b +1.28 ps and on the pump -0.66 ps. Inside detector a the
bias and tail devices carry the shift (+5.57 ps with their draw alone, against +0.41 ps for the input devices and
+0.96 ps for the limiter pair, nominal +0.68 ps, 20 cycles), and one at a time over 14 cycles the bias diode Nbd
(-4.2 mV) gives +3.34 ps, the limiter tail Ntl (+6.4 mV) +2.07 ps, the PMOS return +1.40 ps and the core tails
+0.40 ps (nominal +0.74 ps). These 8-fin devices carry 3.5 mV a sigma, and each detector sets its own currents
from its own resistor and diode, so a draw there moves one detector's currents away from the other's. In the loop
bench at ff with passives at 1.2 the same seed settles 5.11 ps from lock, outside the 3.71 ps lock window, and the
lock flag never rises. At ss with passives at 0.8 no one block carries the seed: alder's draw on the pump alone
moves the settled error by +1.59 ps, on detector a by -2.57 ps and on detector b by +2.46 ps (24 cycles, nominal
+2.04 ps), and the nominal offset is itself larger than at ss (+2.08 against +1.60 ps). A smaller steering gain on
the line's taps would refer every such current error to a larger phase offset, and the detector bench's retention
there (0.7455 a cycle, against 0.54 to 0.64 at the other crossings) points that way; this reading was not run
separately. Proposed fix: one bias for both detectors, with the bias diode, its mirrors and the tails sized for
matching as the input and limiter devices are, then the detector bench again at the sign-off corners and at these
two crossings. Not fixed.
