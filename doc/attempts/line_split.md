# Line split

The detectors average the rising and falling crossings of each tap, so a delay cell's threshold offset, which moves
its rising crossing one way and its falling crossing the other, is invisible to the loop and adds up along the
line. The split S is the end tap's rising error less its falling error, over the last four cycles of the selector
bench's first step (the line, detectors and pump locked at 3.2 GHz with every tap load and each seed's mismatch).
INL needs S of at most 5 ps (line_split, a project row). The first-size line gives under 0.2 ps without mismatch
and, with seed one, -10.40 ps at tt, -9.06 ps at ss and -12.80 ps at ff, the worst of the three seeds at every
corner.

## Attempt 1: the cell at eight times its size

Every device of delay_cell at eight times its fins (input pair 80, loads 32 and 96, tail 128, band switches 16 to
48) and its band capacitors at 7.4 times theirs (9.99 to 28.49 fF), so that a cell's node voltages and time
constants stay as they were while its offset falls by the root of eight. The taps' outside loads (trees,
detectors, converters and wire) stay as they are, so a fixed load on each output stands for seven more copies of
them: 12.9 fF and a 151-fin nmos_lvt gate. An ideal capacitor alone (22.7 fF) kept the bands at tt but moved band
0 by +12% at ss and -14% at ff, because it follows the passives' spread and the tap's gates do not; a gate alone
moved them the other way, and the mix tracks every corner.

Runs of the first step's deck and the line bench with this cell (outside the project's benches, seed one,
schematic):

| corner | band 0 rails before / after (ps) | band 5 rails before / after (ps) | S before / after (ps) |
|---|---|---|---|
| tt | 168.0 / 168.0, 62.6 / 61.9 | 592.5 / 590.9, 210.1 / 206.5 | -10.37 / -3.56 |
| ss | 202.1 / 203.6, 82.8 / 82.4 | 779.7 / 775.9, 310.0 / 304.5 | -9.06 / -3.08 |
| ff | 139.4 / 138.8, 50.2 / 49.5 | 413.7 / 413.1, 141.4 / 138.9 | -12.79 / -4.39 |

The bands bench met every band row at every corner within 2% of the first-size line (`signoff sim
signoff/strobe.toml bands` at tt, ss and ff). The detector bench did not: at tt its shared retention rose from
0.67 to 0.93 a cycle and its worst seed read -4.89 ps against 2.5, and at ss the retention ran to the edge of its
fit. The cells' tails and loads put eight times their gate capacitance on vbn and vbp, which slows both bias nodes
into the loop. The vbp amplifier at eight times its devices and current (ramp 500 ohm) brought tt back (retention
0.78, worst seed 1.22 ps) but not ss, and a larger capacitor on vbn made tt worse, so vbn needs its master and
its sources scaled with the cells as well. Not taken: the line keeps its first size, and the cell and its bias are
the next attempt. The line's power would rise by about 5 mW at eight times the current, inside the 20 mW of the
specification.

## Attempt 2: the cell and its bias at sixteen times their size

The split's standard deviation was taken from each device's sensitivity: one device of a middle stage was offset
by 10 mV in the line deck with every tap load, open loop at 3.2 GHz near lock. At ff the split moved by 2.12 ps for
an input device, 4.87 ps for a biased load and 0.47 ps for a diode load, and by under 0.03 ps for the tail and the
band switches. With 10 mV over the root of the fin count on every device of the eight stages, the first-size line
has a split of 6.3 ps a sigma at ff and 4.5 ps at tt, about 80% of the variance in the biased loads. A 3 sigma of
5 ps needs 14.3 times the fins, so eight times (6.7 ps) is not enough, and three seeds alone (8.3 ps rms at ff)
bound the sigma only loosely.

Every device of delay_cell was made sixteen times its first size (input pair 160 fins, tail 256, loads 64 and
192, band switches 32 to 96) and its band capacitors 14.8 times theirs (19.98 to 56.98 fF). A load of 27.6 fF and
a 324-fin nmos_lvt gate on each output takes the place of fifteen more copies of a tap's outside loads, as in
attempt 1. The whole of bias_vi was scaled by sixteen in fins and currents, with its resistors divided and its
filter capacitors multiplied by sixteen (rref 2.25 kohm, rsw 1.75 kohm, rdeg 937.5 ohm, ramp 250 ohm, cbn 320 fF,
cbp 32 fF), so vbn and vbp keep their time constants under the larger gates. Its start-up and the pump's current
copy keep their first size, so the pump still sees a first-size tail current and the loop's gain law is unchanged.

Runs of the project's benches with this cell (outside the sign-off run, schematic, branch commit 474929d):

| Corner | S, seeds one / two / three (ps) | e, seeds one / two / three (ps) | Band 0 / band 5 rails (ps) | Detector retention, worst seed, nominal | Model fref/bw |
|---|---|---|---|---|---|
| tt | -2.40 / -0.59 / -1.04 | +0.87 / +0.89 / +7.61 | 169.3 / 62.0, 596.9 / 207.6 | 0.670, 1.35 ps, 0.90 ps | 23.2 to 41.3 |
| ss | -2.08 / -0.32 / -1.11 | -0.04 / +1.93 / +8.41 | 205.2 / 82.4, 784.0 / 306.1 | 0.826, 2.27 ps, 1.47 ps | 25.5 to 43.5 |
| ff | -3.00 / -0.96 / -0.96 | +1.42 / +0.82 / +7.40 | 139.6 / 49.5, 417.2 / 139.6 | 0.660, 1.57 ps, 0.50 ps | 24.6 to 30.8 |

The split stays under 0.2 ps without mismatch, and seed one's fell by 3.5 to 4.4 times. Every band row is met,
with the rails within 1.5% of attempt 1's. The detector bench's retention stays within 0.5% of the first-size
line's at every corner (0.8265 at ss and 0.6625 at ff in runs of that line), and the open loop at tt and ss keeps
its line and pump slopes within 1%. The loop at tt and 3.2 GHz with the worst seed (`benches/loop.py --corner tt
--fref 3.2e9`) locked 1.39 ps from lock with its flag held and a duty cycle of 50.19%, its settling 4.7% from the
model's, and drew 13.73 mW, against 4.90 mW with the first-size line. The line and its bias take about 9.4 mW at
tt at the lock control and about 20 mW at the fast end of band 0.

The other loop rows, the budget and the selector bench were then run with this cell on the same branch merged with
the replay driven by select inverters (`benches/loop.py`, `benches/selector.py` and `signoff sim
signoff/strobe.toml budget`, outside the sign-off run, schematic):

| Corner | Loop at 3.2 GHz: lock error, spe, settling against the model, power | Loop at 1.6 GHz: lock error, settling against the model | Random jitter (ps) | DNL, INL over seeds one to three (LSB) |
|---|---|---|---|---|
| tt | 1.66 deg, 1.39 ps, 4.7%, 13.73 mW | 0.97 deg, 4.4% | 0.82 | +0.433 / -0.514, +1.690 / -1.977 |
| ss | 2.52 deg, 2.08 ps, 48.2%, 12.88 mW; refused by the bench | 1.71 deg, 5.0% | 1.56 | +0.500 / -0.577, +1.958 / -1.955 |
| ff | 1.85 deg, 1.58 ps, 3.3%, 17.90 mW | 0.54 deg, 17.7% | 0.59 | +0.467 / -0.504, +1.675 / -2.016 |

Every lock flag rose and held. At ss and 3.2 GHz the end tap read 5.94 degrees in the first cycle after release
and 42.90 degrees in the next, so the bench refused a run that did not start 30 degrees out, and the transistors
took 17.1 cycles to settle against the model's 8.8. The line had not reached the preset control by release,
18.6 cycles in, and arrived there a cycle later. The cause is not diagnosed. The first suspect is the steering
pair of bias_vi (Nvp and Nvn), which at 384 fins puts sixteen times its gate capacitance on the pump's outputs vcp
and vcn, although it sets the common current of every cell and needs no matching for the split, so the next
attempt keeps it and its sinks at their first size. The budget bench with doubled wire loads at ss failed its own
check of the quiet edges (23 fs from a periodic train). With seeds one and two the selector's DNL stays within
+0.500 / -0.430 LSB and INL within +0.800 / -1.193 LSB at every corner, and seed three, whose detectors and pump
hold the end tap 7.4 to 8.4 ps from lock, sets every miss. The cell is not taken: the loop at ss and 3.2 GHz and
the budget with doubled wire loads must be mended first, and the line's power at ff (17.9 mW in all) leaves
little of the 20 mW that the typical corner is held to.

## Attempt 3: the same cell and bias, with a band buffer

The late start at ss came from the band bits, not from the bias. The logic sets the band at release, and its 2-fin
output took about three reference cycles to raise bt1 on the sixteen-fold band switches, so the line spent the
first cycle after release in band 0 (a probed rerun of attempt 2's deck, outside the sign-off run). Keeping the
steering pair of bias_vi at first size, the first suspect, was tried first and not taken: with a 40:1 mirror into
the master the steer node carries 480 fins behind a 12-fin diode, and the detector bench's retention at ss ran to the
edge of its fit (0.98 a cycle).

The cell and bias are those of attempt 2. Each band bit now passes through band_buffer, two inverters inside
delay_line sized for the ten cells' switches, so the logic sees 15 fins a bit. The pump's band switches stay on
the logic's outputs. The line bench sets the band bus's nodesets from each band's bits, and the noise budget starts
its kicks two cycles later, after the larger bias has taken the path's kickback (Design failures, Delay line and
Noise budget). The pump benches load vcp and vcn with the steering pair at its new size.

CI run of 0e8fe70 (the sign-off run on a clean clone, schematic):

| Corner | S, seeds one / two / three (ps) | e, seeds one / two / three (ps) | DNL, INL over the seeds (LSB) | Loop at 3.2 GHz: lock error, spe, settling against the model, power | Loop at 1.6 GHz: lock error, settling against the model |
|---|---|---|---|---|---|
| tt | -2.40 / -0.59 / -1.04 | +0.87 / +0.89 / +7.61 | +0.433 / -0.514, +1.690 / -1.977 | 1.66 deg, 1.39 ps, 10.5%, 13.73 mW | 1.04 deg, 4.0% |
| ss | -2.08 / -0.32 / -1.11 | -0.04 / +1.93 / +8.41 | +0.500 / -0.577, +1.958 / -1.955 | 2.51 deg, 2.08 ps, 6.8%, 12.88 mW | 1.65 deg, 4.7% |
| ff | -3.00 / -0.96 / -0.96 | +1.42 / +0.82 / +7.40 | +0.467 / -0.504, +1.675 / -2.016 | 1.85 deg, 1.58 ps, 9.9%, 17.90 mW | 0.46 deg, 0.3% |

line_split is met at every corner, with 2.0 ps of margin at ff. Every loop started 44.6 to 56.6 degrees out, raised
and held its lock flag, and settled within 10.5% of the model. With doubled wire loads at ss the budget gave 1.92 ps and the loop settled within 7.7% of the model.
DNL and INL stay open: seeds one and two keep DNL within +0.500 / -0.430 LSB and INL within +0.800 / -1.193 LSB, and
seed three, whose detectors and pump hold the end tap 7.4 to 8.4 ps from lock, sets every miss of INL and most of
DNL. Taken: the line of this attempt is the line of the design.

The sizing rests on each device's sensitivity (1.58 ps a sigma at ff at this size, 4.7 ps at 3 sigma). The three
seeds give an rms split of 1.90 ps at ff and 1.55 ps at tt, 1.2 times the sensitivity figure at both sizes, which
three samples bound only loosely; at 1.90 ps, 3 sigma would be 5.7 ps. The split's standard deviation over more
seeds is recorded in the Blocks document (Delay line): over fifteen seeds at ff it is 1.27 ps, so 3 sigma is 3.8 ps.

