# Design failures

Each entry gives the run that showed the fault, its cause and the fix. Runs named "bring-up" are `make bringup`
with the listed blocks as behavioural models (benches/bringup/) at tt_0p70v_25c and 3.2 GHz; the loop core there
carries the line, bias, detectors and pump without the selector and without the detector dummies.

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

## Delay line

**vbp settled slowly.** Line bench after a control step: with 20 fF on vbp and a 15 uA amplifier the time constant
was 0.7 ns and the delay still moved 2 ns later. Fix: 2 fF and a 40 uA amplifier, settling within 0.5 ns.

**The band steps were too small.** First tuning run: the switched capacitors added less delay per fF than estimated,
the steps were 1.16 to 1.26 and the slowest band ended at 1.02 GHz. Fix: capacitors of 1.95 to 4.7 fF, steps of 1.30.

**The reference of bias_vi was mismatched.** Its reference device had 11 fins against a resistor ratio of 4.87, so
the current at vd = 0 moved with the common mode. Fix: both ratios 5.

## Detectors and pump

**The XOR leaked through its output device.** Pump bench: inputs of 4 fins at 40 uA let 11 of the 40 uA through the
output device and the gain fell to 1.42 mV/ns per ps. Fix: 8-fin inputs at 30 uA.

**The integrator slewed.** Force ramp: a 20 uA first stage into 40 fF gave 0.46 V/ns where 0.63 was expected. Fix:
40 uA and 30 fF.

**Mismatch was over its allocation.** Pump bench with seeded threshold offsets: standing sources of 16 fins gave
1.0 ps per sigma, steering pairs of 4 fins 0.83 ps, and 50 kohm common-mode sensing 0.39 ps per 5 mV of amplifier
offset. Fix: 48-fin sources with 5 kohm degeneration, 12-fin pairs, and 200 kohm sensing into an 8-fin pair.

## Selector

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

## Clocked blocks

**The flop's operating point failed at ff and -40 C.** Clocked-inverter keepers left a node inside the keeper stack
floating. Fix: keepers of an inverter and a pass gate.

**The window was too narrow.** Phase window bench: edges of +-2.2 ps at tt, +-1.2 ps at ss and +-0.4 ps at ff against
a 5 ps window_delay, because 2-fin clock inverters in the flop sampled late. Fix: stronger clock inverters, and the
window_delay sized on the measured edges.

**The window grew with wire load.** With doubled wire loads the ss window grew from 7.3 to 11.7 ps, beyond the 8 ps
that the band search allows, because wire dominated the small devices. Fix: larger devices, 6.2 ps and 7.6 ps with
doubled wire.
