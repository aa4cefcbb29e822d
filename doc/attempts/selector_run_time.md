# Selector run time

The plan allows 10 CPU minutes for each mismatch seed of the selector bench. No run that steps the codes as the
logic does can meet it on this kit. The logic moves the applied code one step per logic cycle, four reference
cycles at 3.2 GHz, and a step across k = 0 takes two, so the whole turn is at least 144 logic cycles, or 576
reference cycles, before release and settling are added. The whole strobe with its bench costs 13 to 15 CPU seconds
for each reference cycle at a step of 1.5625 ps, nearly all of it in the kit's device evaluations (about 1,500
devices and 3.6 Newton iterations a time point). A seed therefore costs about 8,000 CPU seconds at the least,
13 times the budget.

## Attempt 1: one run a seed

The bench as first built ran the whole turn as one run from code 0: release, eight logic cycles of settling in
track start, a walk up to code 64 and a second walk through the wrap back to code 0, 660 reference cycles in all.
A development run of codes 0 to 15 with seed one at tt (`benches/selector.py --corner tt --code 0:15 --seeds one
--jobs 1`, schematic) took 140 reference cycles and 1,953 CPU seconds of transient, 13.9 s a cycle, plus 168 s for
the line and rc_timer benches that set the band, preset and trim. At that rate the whole turn costs about
9,200 CPU seconds a seed, and it runs on one core.

## Attempt 2: two halves

The whole turn now runs as two runs from code 0, one walking up to code 64 and one walking down through the wrap
to code 65, 364 and 360 reference cycles. The two share nothing but the netlist of the seed, and they run on two
cores at once, so a seed takes about half the wall time. Each half repeats release and settling, so a seed costs
about 64 reference cycles (10%) more CPU than one run.

## Attempt 3: a looser Newton tolerance

The first 16 reference cycles of the strobe from power-up (seed one, tt) took 240 CPU seconds with the default
relative tolerance of 1e-3 and 234 s with 3e-3, which cut the Newton iterations by 8% but the time by only 2.4%.
The default is kept.

## Attempt 4: band and preset from block benches

The loop bench fits the model to the line, pump, rc_timer and window benches (about 450 CPU seconds) before it
chooses the band and trim. The selector bench takes the band from the line's delay at both force rails and three
control levels in every band, applying the search rule without the lock window, interpolates the control at lock
from the same points, and computes the trim from the rc_timer bench's time constant with the logic's own rule and
TRIM_BAND reset values. At tt this took 153 CPU seconds for the line and about 15 s for rc_timer and the logic's
compile, and chose band 2 and trim 6. The loop started from the preset 4.1 degrees from its settled phase and came
within 0.1 degree of it about 20 reference cycles after release.

## Best figures

About 14 CPU seconds a reference cycle. Codes 0 to 15 took 140 cycles and 1,953 s. The whole turn of seed one at
tt, run as the two halves of attempt 2 side by side (schematic), took 5,087 s for 364 cycles and 4,782 s for 360
cycles, 9,869 CPU seconds and about 85 minutes of wall time, so the three seeds take about 8.2 CPU hours. The bound
stays unmet, and the selector bench is kept out of the sign-off run of CI.

Seed one at ss and at ff, with the detectors sized for mismatch, took 10,460 and 11,517 CPU seconds for the two
halves (`benches/selector.py --corner NAME --seeds one --jobs 2`, schematic), about 70 and 75 minutes of wall time
on a machine shared with other runs.
