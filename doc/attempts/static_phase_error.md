# Static phase error with mismatch

The specification allows 3 ps of static phase error at 3.2 GHz at every corner, untrimmed, with the fixed-seed
mismatch of the detectors and pump. The plan designs for 2.5 ps: 1.0 ps of pump mismatch, 0.8 ps of detector skew,
0.4 ps of pump output conductance and 0.3 ps of common-mode feedback offset and load imbalance. The detector bench
(`benches/detector.py`) measures it on the line's own taps: the line, bias, detectors and pump in a closed loop
with every tap load of the strobe, locked at trim 8 in the band whose lock control lies nearest -0.1 V, and then
each seed's threshold offsets (10 mV for one fin over the root of the fin count) on detectors a and b and the pump.
The offset is the settled end tap error of each run, in ps.

## Attempt 1: the design as built

Runs of `python3 benches/detector.py --corner NAME` (schematic):

| corner | band | nominal ps | alder ps | birch ps | cedar ps |
|---|---|---|---|---|---|
| tt | 2 | +0.80 | +4.4 | -0.5 | +0.6 |
| ss | 1 | +1.75 | +7.35 | +0.18 | -0.73 |
| ff | 3 | +0.59 | +4.09 | -1.04 | +2.07 |

The tt figures come from an earlier form of the bench (12 cycles a seed with a retention shared with the nominal)
and carry about 0.5 ps of fit error; the seeds' runs there were extended to 24 cycles for the split below.

The worst seed is 2.5 times the specification's limit at ss. Seed alder at tt was split by applying its offsets to
one group of devices at a time (24 cycles from the locked state, shift from the nominal):

| group | shift ps |
|---|---|
| detector b, core inputs (Na, Nb, No) | +1.2 |
| detector b, limiter pair and tail (Nlp, Nln, Ntl) | +2.1 |
| detector b, tails and bias | -0.3 |
| detector a, all devices | -1.5 |
| pump, standing sources (Npsp, Npsn and their switches) | +1.2 |
| pump, steering pairs | +0.4 |
| pump, tails of pairs a and b | +0.2 |
| pump, common-mode feedback | 0.0 |

The limiter decides on the core's small and slow output (0.09 V each way at ss through 10 kohm), so a limiter offset
of one sigma (3.5 mV) moves both edges of every output pulse and costs about 1.2 ps. The core's inputs compare each
tap against the mean input level, so their offsets move the taps' crossings directly. Every group sits well above the
plan's allocation, and the three seeds at three corners reach 7.35 ps.

The loop with the worst seed at tt and 3.2 GHz (`make loop CORNER=tt SEED=worst`, schematic) is reported in the
Results section of the README.

## Attempt 2: twice the current, larger devices

Detector: bias, core tails and limiter tail at twice the current, core and limiter loads halved (same swing, half
the time constant), core inputs at 16 fins, limiter pair at 32 fins. Pump: standing sources and their diode at four
times the area (384 fins, 84 nm). Run of the detector bench at ss with these cells (`--netlist`):
nominal +1.76 ps, alder +4.32 ps, birch +0.44 ps, cedar -0.02 ps. The seeds' spread halved, but the worst seed is
still 1.4 times the limit, and the nominal offset at ss (1.76 ps) takes more than half of the limit by itself.

## Attempt 3: long inputs, a wide limiter, long steering pairs

Attempt 2, and further the core inputs at 16 fins and 42 nm (about 2.5 mV a sigma), the limiter pair at 64 fins
(1.25 mV) and the pump's steering pairs at 48 fins and 42 nm. Run of the detector bench at ss with these cells:
nominal +1.57 ps, alder +2.36 ps, birch +0.04 ps, cedar +0.68 ps. The worst seed is inside the limit and the plan's
2.5 ps allocation at ss, the corner of the widest spread. These cells are the design's; the Results section of the
README gives the detector bench and the loop with the worst seed at every corner.

## Cost

The detectors' core inputs now present four times their former gate area to the taps, and every detector draws
twice its former current (about 1 mW more for the nine detectors at tt).
