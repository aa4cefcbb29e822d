# Die static error

The specification allows 3 ps of static phase error at 3.2 GHz, untrimmed, and the specification's figure is the
end tap's rising edge. The project row die_static_error judges it on a whole die: the worst |error| of the end
tap's rising edge over the selector bench's three seeds, each with its mismatch on every leaf (line cells, trees,
interpolator, output buffer, the loop's detectors and pump), at tt, ss and ff. The plan (Architecture document,
Static phase error) asks that at the worst corner the nominal offset, the loop's own term (0.15 ps at the three
corners) and three times the root sum of squares of the detectors', pump's and line's standard deviations stay
within 2.5 ps.

The spread comes from the spread bench (`make spread CORNER=`, benches/block/spread.py): on the open-loop deck
(line, detectors and pump with every tap load, the line's bias held at the lock control of trim 8 in the band that
the detector bench picks), each transistor of detectors a and b and of the pump is shifted by one sigma of its own
threshold (10 mV for one fin over the root of the fin count), one at a time, and the lock's shift follows from the
line error and the pump's rate read over cycles 2 to 5: shift = de - d(rate) T / pump slope. The line's share comes
from twelve named seeds on the leaves that the selector bench varies in the line and its loads. The detector bench's
three seeds, run on the same deck, check the sum. On the first design at tt, seven devices read over cycles 5 to 10
gave shifts within 10% of those read over cycles 2 to 5 (the shorter read is the larger), and the open-loop lock
itself is not a settled figure, so the nominal offset is the detector bench's.

## The design as built: the spread

In the CI run of 3b47b59 (the design as built, schematic) the row reads 7.09, 7.85 and 6.92 ps at tt, ss and ff, and
7.98 ps at ss with doubled wire loads, each time seed three's rising edge; seeds one and two stay within -1.09 to
+1.77 ps at the three corners.

Runs of the spread bench on the design as built (that of 71f6952, schematic), standard deviations in ps:

| | tt | ss | ff |
|---|---|---|---|
| detectors and pump | 3.59 | 3.74 | 3.76 |
| detectors | 3.26 | 3.51 | 3.17 |
| pump | 1.49 | 1.28 | 2.01 |
| line, twelve seeds | 0.71 | 0.60 | 0.87 |
| detector sources (tails, bias, pmos return and its mirror) | 2.59 | 2.57 | 2.53 |
| detector core pairs | 1.83 | 2.14 | 1.80 |
| detector limiter | 0.76 | 1.08 | 0.67 |
| pump standing sources | 1.05 | 0.77 | 1.45 |
| pump steering pairs | 0.82 | 0.84 | 1.13 |
| pump tails | 0.56 | 0.52 | 0.62 |
| pump amplifier | 0.30 | 0.15 | 0.50 |
| pump band and trim mirror | 0.19 | 0.24 | 0.24 |
| nominal offset, detector bench (CI run of 0e8fe70) | 0.90 | 1.47 | 0.50 |

With the line the standard deviation is 3.66, 3.79 and 3.86 ps; the fifteen dies a corner of the selector bench's
first step gave 4.30, 4.59 and 4.82 ps for the mean of both edges (Blocks document, Delay line), and fifteen samples
bound a sigma only to about +-35%. The largest single devices at tt were the detectors' pmos return chain (Nmir 1.06
to 1.15 ps a sigma, Nps 0.92 to 0.99, Npd 0.85 to 0.93), the core's reference devices No1 and No2 (0.70 to 0.85)
and the pump's standing sources (0.74 each). The budget at the worst corner (ss) is 1.30 + 0.15 + 3 x 3.79 = 12.8
ps against 2.5, with the nominal read after 40 preset cycles (1.47 after 14).

The seeds against the sum of the sensitivities (open loop, ps): tt +0.38 / +0.50, -1.64 / -1.74, -0.49 / 0.00 for
alder, birch and cedar; at ff cedar read -0.01 summed against +0.93 run, so at ff the sum is a first-order figure.

## Attempt 1: sources by area and degeneration, the core's current, and C with the steering gain

Steps, each run at tt with the spread bench on the detectors alone (`--only`) and the detector bench, outside the
project's benches (schematic):

| step | detectors sigma | pump slope, mV a cycle per ps (tt / ss / ff) | detector bench retention, worst seed |
|---|---|---|---|
| before | 3.26 | 0.662 / 0.664 / 0.671 | 0.670, 1.35 |
| A: every source of the detector 32 fins at 168 nm, core pairs 64 fins | 1.89 | 0.723 at tt | 0.585, 2.59 |
| B: A with the core at 120 uA and 2.5 kohm loads | 1.67 | 0.616 at tt | 0.640, 2.78 |
| C: B with a 128-fin unit and a 192-fin limiter | 1.63 | 0.861 at tt | 0.507, 1.70 |
| C with the pump's standing sources at 4 and steering pairs at 2 times their fins, C 160 fF | | 0.666 / 0.529 / 0.745 | 0.668, 1.26 |
| F: C with the limiter's tail at 120 uA and its loads halved, 100 fF | | 0.813 / 0.757 / 0.790 | |
| G: F with C 123 fF | 1.70 (pump 0.87) | | 0.670, 1.53 |
| H: G with 0.1 V of degeneration on every nmos source | 1.26 | 0.702 / 0.650 / 0.676 | |
| I: H with the pmos return and its diode at 504 nm, C 128 fF | 1.11 (pump 0.86) | 0.693 / 0.635 / 0.652 | 0.668, 1.61 |

A and B cut the sources by their fins, but the limiter's share did not follow the core's current: the core's
output follows the taps' slope through the input pair, so an offset at its output costs about as many ps as the
same offset at its input, and only the limiter's own fins and the sources' degeneration bought more. Alder's dies
in A and B had their core-pair and limiter terms cancelling before; with the core pairs halved the limiter's term
stood alone and the detector bench's worst seed rose to 2.59 and 2.78 ps, over detector_offset's 2.5, so the
limiter had to fall with them (C). A larger limiter and larger steering pairs steer more charge a ps, which divides
every pump-referred offset, but a 192-fin limiter on a 60 uA tail made the pump slope fall at ss and rise at ff
(0.79 and 1.12 of tt's); its tail at 120 uA with its loads halved (F) made it flat within 7% over the corners. The
integrating capacitors then rose with the steering gain, so that the loop gain a cycle and the retention hold (the
logic's trims keep their bandwidth, because the gain over C is what the table sets).

Attempt 1 is I: the detector's sources are one unit (128 fins, 168 nm, 0.83 kohm of degeneration, 120
uA) and a pmos return and diode of 256 fins at 504 nm; the core at 120 uA into 2.5 kohm, its pairs at 64 fins; the
limiter pair at 192 fins on a 120 uA tail into 2.075 kohm; the pump's standing sources at 1536 fins and steering
pairs at 96; C at 128 fF. The taps' padding lost the 96 fins of gate that the detectors' larger inputs add to each
output, fin for fin, although a 42 nm slvt input carries more gate charge a fin than a 21 nm lvt padding fin: the
line's lock control at tt moved from -0.043 to -0.054 V, about 2.5% more delay.

With 40 preset cycles in the detector bench (Design failures, Detectors and pump), this design reads, at tt, ss
and ff: nominal +0.73, +1.11 and +0.40 ps, worst seed (alder) +1.55, +2.41 and +1.40 ps, retention 0.671, 0.896
and 0.607. The first design with the same 40 preset cycles reads at ss nominal +1.30 ps, worst seed +2.10 ps and
retention 0.829 (0.670 and 0.660 at tt and ff, with 14). So the nominal at ss fell by 0.19 ps with the sizing and
by 0.17 ps with the longer preset. The near-lock retention is not held: 1 - r is 39% smaller at ss and 16% larger
at ff, although the open loop's rate a ps stays within 5% at every corner. At ss, with the detectors sized and the
first pump at 100 fF the retention read 0.813; with the steering pairs at 96 fins and 128 fF, 0.856; with the
standing sources at 768 fins, 0.879 (worst seed +2.57 ps); at 1536, 0.896 (the first two with 14 preset cycles,
the last two with 40). The steering pairs and C together slow the closed loop at ss more than the open loop's rate
over cycles 2 to 5 shows, as the model's steering gain does (model_steering_gain). The spread bench's standard deviations after the sizing, and the budget
(Blocks document, Detectors and pump):

| ps | tt | ss | ff |
|---|---|---|---|
| detectors and pump, sigma | 1.40 | 1.63 | 1.66 |
| line, sigma | 0.75 | 0.62 | 0.97 |
| nominal + 0.15 + 3 sigma | 5.65 | 6.48 | 6.34 |

The spread fell 2.2 to 2.6 times and the budget at ss from 12.8 to 6.48 ps, against 2.5.

What is left is spread over every group (core pairs 0.87 to 1.08 ps, steering pairs 0.52 to 0.76, limiter 0.45 to
0.74, pump standing sources and tails 0.36 to 0.62, the line 0.62 to 0.97), so another factor of 2.6 by area alone
would take about seven times the fins on every sensitive device of the detectors and pump, with their loads on the
taps and the integrator. Ways not yet tried: one bias for both detectors, so that a current common to them does not
move one against the other; the core's reference devices (No1, No2, the largest single devices) on their own
larger copy of the input pair; and an offset that the loop itself cancels, such as swapping the detectors' roles
from cycle to cycle, which changes the architecture and needs its review.

### Result in CI, and why it was not taken

CI on a clean clone of 75478f7 (this attempt, empty HOME) ran every row. From its sign-off rows (schematic):

| figure | tt | ss | ff |
|---|---|---|---|
| die_static_error, worst rising edge over seeds one to three (ps) | 2.70 | 2.77 | no value |
| seed three's end tap, mean of both edges (ps) | +3.19 | +3.31 | |
| DNL over the seeds (LSB) | +0.433 / -0.455 | +0.498 / -0.487 | |
| INL over the seeds (LSB) | +0.963 / -1.151 | +1.066 / -1.166 | |
| detector_offset, worst seed (ps) | 1.55 | 2.41 | 1.40 |
| static_phase_error, loop (ps) | 1.48 | 2.24 | 1.57 |
| model_agreement at 3.2 / 1.6 GHz (%) | 9.6 / 12.3 | 20.4 / 11.9 | 15.7 / 12.9 |
| power at 3.2 GHz (mW) | 15.82 | 14.44 | 20.84 |

At ss with doubled wire loads DNL read +0.588 / -0.544 and INL +1.204 / -1.413 LSB, and model_agreement 23.0%. The
selector at ff gave no value: seed three's replay stopped on a step too small at the select node osel0_q (Design
failures, Selector). The bandwidth row read fref/19.0 at tt, under its 20, where the design as built reads 23.4.

So the attempt met die_static_error at tt and ss and brought DNL and INL within their limits at both, but two rows
met before failed: bandwidth at tt, because the model takes the pump bench's steering gain, which rose more on the
pump bench's own taps than C, and model_agreement at ss (20.4% against 20), because the closed loop on the line's
taps slowed at ss (retention 0.896 against 0.829) while the model's gain did not. The model's agreement fell at
every corner and reference (9.6 to 20.4% against 0.3 to 10.5%). The attempt is not taken: the detectors and pump are
those of 71f6952 again, and die_static_error stays in signoff/pending. The cells of this attempt are those of commit
f929e83.

Next: hold the closed loop's near-lock retention at each corner, not the open loop's rate, when C follows the
steering gain (the model's steering gain, model_steering_gain in signoff/pending, is the same gap), and check the
bandwidth from the pump bench's gain before CI.
