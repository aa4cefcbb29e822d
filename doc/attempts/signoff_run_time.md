# Sign-off run time

CI must end within 60 minutes of wall time on an 8-core machine before the selector enters the sign-off run, and
within 75 with it, and the specification aims at 30. A later machine may have only 2 cores. The whole sign-off run
of c654278 took 476 CPU minutes and 71 minutes of wall time on one 8-core machine, and on another the same commit's
CI took 103 minutes (6,159 s), with loop runs of 2,080 to 2,940 CPU seconds. Eleven loop runs, each with its own
block benches and, at 3.2 GHz, the detector seeds, take most of it, and the four faults rerun their rows after
every row.

## Attempt 1: the two-run form at 1.6 GHz

The specification lets two runs serve where a corner's loop runs take over 30 minutes: the model from the preset
until lock, and a few reference cycles of transistors started in lock with a small phase step, which also give the
first cycles of the step's decay for the comparison with the model. A short form of the loop bench was built for
this and run outside signoff (`benches/loop.py --form short` on the working tree, schematic, model fitted at the
corner). It started the transistors from the model's lock control moved by a small step, released the pump, ran
about 20 reference cycles and fitted the decay from the third released cycle as e[n+1] - e = r (e[n] - e).

With the step at release and the line held in band 0 until release, as track start does, the band switch and the
pump's release moved the control by 11 to 25 mV at release, so the step that the transistors saw was 18 to 23
degrees where 8 was set, and at ss with doubled wire loads the error sat near 11 degrees for 8 cycles before it
decayed. With the line held in its band from time zero and a step of 6 ps toward a shorter line, the pump's own
release transient still exceeded the step at 3.2 GHz: at tt the error went from +2.38 to +0.76 degrees and back to
+1.79 over 10 cycles, and at ss it swung from -4.5 to +3.9 degrees. At 1.6 GHz the decay was clean from the third
cycle, and there it ran faster than the model's:

| corner, 1.6 GHz | retention, transistors | retention, model | settling, transistors (cycles) | settling, model | difference |
|---|---|---|---|---|---|
| tt | 0.828 | 0.864 | 12.2 | 15.7 | 29% |
| ss | 0.842 | 0.870 | 13.4 | 16.6 | 24% |

The whole form from 45 degrees agreed within 6.6% (tt) and 10.3% (ss) at 1.6 GHz in the CI run of c654278, in part
because the detectors saturate for the first cycles of a large step, which slows the transistors' start. The
model's steering gain comes from the pump bench on its own tap sources (design review 41), and for small errors it
is about 25% low. So the short form would miss model_agreement at 1.6 GHz, a row that is met today, until the
steering gain is taken from the line, detectors and pump in open loop. A short run must also let the pump's release
transient settle, about 10 reference cycles, before its step. The short form was taken out again, and every loop
run of the sign-off run stays in the whole form.

## Attempt 2: the cycles and fits that the rows do not use

The levers of attempt 5 in the attempts note Loop run time, with the release kept at 18.5 reference cycles: four
in-window samples and four held cycles, the line at every level only in the kept band, the window's edges at 1 ps,
one ngspice a command under signoff and one ripple period. CI on a clean clone of d8a5f00 with an empty HOME took
4,240 s on 8 cores: 1.5 minutes before the sign-off run, 53.4 minutes of rows (383 CPU minutes) and 15.6 minutes of
faults (58 CPU minutes). The loop runs took 932 to 1,928 CPU seconds, 256 CPU minutes for the eleven, where the CI
run of 303e3e3 took 2,080 to 2,940 and 103 minutes in all. Every row met before is still met. The rows end 53
minutes in because the runs of the stretch rows start last and each loop run is 15 to 32 minutes on one core.

## Attempt 3: the model's steering gain from the open loop, for the two-run form

The two-run form at 1.6 GHz waits for a model whose decay of a small step matches the transistors'. The review's
fix, the steering gain from the line, detectors and pump in open loop, was built (`make open-loop`, the Blocks
document, Detectors and pump) and fitted into the loop bench's model on the working tree. At tt it gave 1.19 at
3.2 GHz (band 1, trim 3) and 1.17 at 1.6 GHz (band 4, trim 3), where the pump bench gives 1.29 and 1.05. The model
then settled the CI run of d8a5f00's preset in 11.1 cycles at 3.2 GHz against the transistors' 8.73, 27% apart
where model_agreement allows 20, and in 11.3 cycles at 1.6 GHz against 12.0, 5.3% apart. Near lock the transistor
loop keeps 0.722 of its error a cycle at tt and 3.2 GHz where the open loop gives 0.783, and the detector bench's
deck, closed and kicked, keeps 0.71: the closed loop's own dynamics, which the model does not have, carry the gain.
The fit was taken out again, every loop run stays in the whole form, and the steering gain stands in
signoff/pending as model_steering_gain.

## Best figures

3,607 s (60.1 minutes) of wall time for the CI run of 88d73c4, against 60: rows 43.7 minutes (309 CPU minutes,
208 in the loop runs), faults 14.7. Its benches are those of d8a5f00's run, whose 4,240 s (70.7 minutes) came from
the same runs taking 15 to 25% more CPU time each. The two-run form at 1.6 GHz would take
about 30 CPU minutes off the rows, and it waits for a model that has the closed loop's near-lock decay, which the
open loop's steering gain does not give (attempt 3). After three attempts the bound stays open in signoff/pending.

## With the selector bench

The composed selector bench entered the sign-off run with commit 1b2cb48: four runs (tt, ss, ff, and ss with
doubled wire loads) of 1,306 to 1,990 CPU seconds, 111 CPU minutes in all, after its second step was cut from 545
to about 200 CPU seconds a seed by replaying the taps as Fourier series (Design failures, Selector). CI on a clean
clone of that commit took 5,186 s (86.4 minutes) on 8 cores: the rows 70.5 minutes, the last of them the selector
run with doubled wire loads, which the order of the rows starts 50 minutes in.

With its selects and weights driven by select inverters, the replay runs once in 95 to 114 CPU seconds a seed,
and the four selector runs took 56 CPU minutes in the CI run of 70e4ad9. That CI took 3,284 s (54.7 minutes) on
8 cores, the rows 42.5 minutes and the faults 11.0, on a machine that ran the same loop runs in 0.61 of their CPU
time in the CI run of 1b2cb48 and 0.76 of it in that of 88d73c4. On those machines the same CI would take about
72 to 88 minutes, so the bound stays open.

CI on a clean clone of 0855cdc took 5,049 s (84.2 minutes) on 8 cores, the rows 54.4 minutes and the faults 25.5,
where that of 6bcb0bd took 3,947 s. Its loop runs took 1,166 to 1,283 CPU seconds at 3.2 GHz and 1,498 to 1,519 at
1.6 GHz, against 995 to 1,297 there. At 1.6 GHz the model now settles as slowly as the transistors (attempts note
Loop lag, attempt 3), so the run length that its lock cycle sets grew from 77 to 82 reference cycles at tt, and
the kept band's line runs at 23 levels in place of 5, about 40 CPU seconds a loop run. The same model allows the
two-run form at 1.6 GHz, which is not built, so the bound stays open.

## Two ngspice a bench under signoff

In the CI run of 0855cdc the faults took 25.5 minutes after the rows, although each fault reruns only its own
row, and the model bench, whose 600 CPU seconds a corner set the longest fault, ran one ngspice at a time while
most of the machine's cores stood idle. The rows' tail had the same idle cores. Every bench now runs two ngspice
at a time under signoff too, as it does outside. Where all cores are busy the two share one, so the rows' CPU
time does not grow. The figures are those of the run of 0855cdc to the last digit. CI on a clean clone of 623f24b
with an empty HOME took 3,674 s (61.2 minutes) on 8 cores: 3.8 minutes before the sign-off run, the rows 46.1
minutes (328 CPU minutes, 184 of them in the eleven loop runs) and the faults 11.3 minutes (57 CPU minutes, the
longest the model bench at ff with the pump's mirror halved, 668 s). The same loop runs took 0.83 to 0.89 of the CPU time
that they took in the run of 0855cdc, so on that machine the same CI would take about 71 minutes. The bound of 75
minutes with the selector is met. The two-run form at 1.6 GHz, built in the same commit, is not taken (attempts
note Loop run time).
