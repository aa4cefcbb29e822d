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

## Attempt 3: the kept band's line at 24 divisions and the step bench on cycle means

Two changes, both from the open loop and the line bench alone. The band that the model's search keeps is
characterised at every 24th of the tuning range (29 mV), since the line bench at tt, band 4, 15 mV apart, showed
the cubic through 117 mV levels giving up to 1.25 times the lock's gain between -0.19 and -0.13 V, where the line
stays within 2% of it. The open-loop step bench fits the change of the pump output's cycle mean against the held
control's cycle mean, in place of the output sampled at each cycle's start, which took in the output's ripple
(Design failures, Model). At tt the lag fell from 0.618 to 0.233 cycles at 1.6 GHz and from 0.742 to 0.606 at
3.2 GHz. The trim inputs were regenerated, and TRIM_BAND_RESET moved from {168, 114, 90, 66, 51, 45} to
{189, 126, 96, 70, 51, 47}.

A first form kept the samples and subtracted where in the cycle the output moves (the output share, 0.06 to 0.53
of a cycle). It met the row at tt and ff but put the share at -0.43 at ss and 3.2 GHz (39.4%), and an independent
review found its translation first order only (Design review, S1 to S10). It was not taken.

Loop bench on the committed code before CI (`benches/loop.py --corner C --fref F`, schematic, six runs side by
side, the worst detector seed at 3.2 GHz):

| Corner, fref | band, trim | transistors | model | retention_error_pct | settling_error_pct |
|---|---|---|---|---|---|
| tt, 3.2 GHz | 1, 12 | 0.8424 | 0.8283 | 8.9 | 0.3 |
| tt, 1.6 GHz | 4, 18 | 0.8347 | 0.8381 | 2.1 | 1.6 |
| ss, 3.2 GHz | 1, 21 | 0.8572 | 0.8203 | 25.8 (miss) | 5.6 |
| ss, 1.6 GHz | 3, 19 | 0.8621 | 0.8560 | 4.4 | 5.1 |
| ff, 3.2 GHz | 2, 10 | 0.8247 | 0.8178 | 4.0 | 0.8 |
| ff, 1.6 GHz | 5, 17 | 0.8128 | 0.8166 | 2.1 | 5.2 |

At ss and 3.2 GHz the transistors keep 0.854 of their error a cycle without mismatch and 0.857 with the worst
seed, while the step point's lagged law (held gain 0.1425) keeps 0.828 at its lag of 1.000 and 0.858 only at a lag
of 0. The closed loop there acts as the step bench's gain with no lag, or as a gain about 10% under it with the
lag. The step bench holds the
line's bias with a source, so any path from the pump's ripple into the line other than its cycle mean is absent
there, and the lock control at ss and 3.2 GHz (-0.05 V) lies 70 to 90 mV above the other points'. Which of these
carries the 10% is not shown, and no lag or gain is chosen to meet the row. retention_agreement stays in
signoff/pending after three attempts with this figure as its best.
