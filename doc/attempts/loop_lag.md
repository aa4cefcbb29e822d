# Loop lag

The model's line takes its control through the lag of the open-loop step bench, and its steering gain is the step
bench's held gain (Architecture document, Verification). The project row retention_agreement holds the 1 - r of the
model's near-lock retention within 10% of the transistors' at every loop run, and the specification's
model_agreement holds the settling time within 20%. All figures here are from the schematic.

## Attempt 1: the lagged model, C at 100 fF

The model with the held gain and lag of the step bench at its own reference (commit 84d935e and its model bench
fix). Step bench points at tt (`benches/model.py --corner tt`): 3.2 GHz, band 1, trim 3, held gain 0.2146, lag
0.927 cycles; 1.6 GHz, band 4, trim 3, 0.1737 and 0.678. The model bench's bandwidth at tt reached fref/19.9 at the
high end of band 3, under the row's 20, with TRIM_BAND_RESET still at 22 to 78.

Loop bench at tt (`benches/loop.py --corner tt_0p70v_25c --fref F`, the near-lock fit from 20 degrees):

| fref | transistors | model | retention_error_pct | settling_error_pct |
|---|---|---|---|---|
| 3.2 GHz | 0.7268 | 0.6769 | 18.3 | 9.2 |
| 1.6 GHz | 0.8142 | 0.7439 | 37.9 | 23.5 |

The transistors' error fell by the same ratio within 0.3% from 20 degrees down; the model's fell by about 0.75 a
cycle above 5 degrees and 0.80 near lock (Design failures, Model). Read again from 10 degrees, the same runs give
10.4% and 2.2%; the fit keeps its start at 20 degrees, where it was set before these runs. model_agreement at 1.6 GHz, met at 4.0% in the CI run of 3b47b59 with the pump bench's steering
gain, is missed: the model settles in 9.1 cycles against the transistors' 11.9.

## Attempt 2: C at 250 fF and the table regenerated

C at 250 fF a side and TRIM_BAND_RESET from the trim table on the model bench's inputs. Step points at tt: 3.2 GHz, band 1, trim 11, held gain 0.1427, lag 0.746 cycles; 1.6 GHz,
band 4, trim 14, 0.1350 and 0.617. With the first regenerated values, {160, 108, 84, 62, 47, 42} from band 5 down, the
model bench's bandwidth lay within fref/32.4 to 44.5 at tt, ss and ff; the committed values come from the step
points at those trims.

| fref | transistors, from 20 / 10 degrees | model, from 20 / 10 degrees | retention_error_pct, from 20 / 10 degrees | settling_error_pct |
|---|---|---|---|---|
| 3.2 GHz | 0.849 / 0.8432 | 0.831 / 0.8332 | 11.9 / 6.4 | 2.7 |
| 1.6 GHz | 0.863 / 0.8622 | 0.814 / 0.8352 | 36.4 / 19.6 | 23.3 |

The figures from 10 degrees are the bench's own; those from 20 degrees, the start that the loop bench keeps, are
read from the errors that it printed to 0.01 degree.

At 1.6 GHz the lagged law of the step point gives 0.850 a cycle, and the transistors' error falls by 0.87 to 0.88
a cycle from 24 degrees to 10 and by 0.86 to 0.87 nearer lock, the rate of a held gain about 10% under the step
bench's at that lag. The model's error falls by 0.80 to 0.82 from 20 degrees to 10 and climbs to 0.85 within a
degree of lock, where the transistors' does the opposite. Its line's delay and the tail current are interpolated
between tuning levels 117 mV apart: between -0.233 and -0.117 V the secant of ln D against vd is 2.67 /V, between
-0.35 and -0.233 V 0.67 /V, so the monotone cubic puts its greatest slope, about 25% above the lock's, 50 mV on the
slow side of lock, and the model steers faster there than at lock. The transistors, whose gain follows D times the
V-I converter's transconductance, steer more slowly there, as the V-I converter nears its low end. Not taken as
met: retention_agreement and model_agreement at 1.6 GHz stay in signoff/pending. Next: the kept band's line
characterised at levels near the lock control, and the step bench's held gain at 1.6 GHz set beside the closed
loop's at two trims, to find which of the two terms carries the 10%.
