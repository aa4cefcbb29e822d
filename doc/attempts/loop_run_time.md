# Loop run time

The plan's run-time budget allows 20 CPU minutes (1200 s) for one loop run with its own block benches. Every loop
run misses it. A run spends about 450 s on the line, pump, rc and window benches that the model is fitted to, and
then 11 s (3.2 GHz) to 20 s (1.6 GHz) of transient for each reference cycle, nearly all of it in the kit's device
evaluations. The shortest run that the bench allows is release (18.5 reference cycles), settling into the window
(about 20), the lock count (LOCK_COUNT of 8, 32 cycles) and the held lock (16), about 87 cycles. That is about
950 s of transient at 3.2 GHz and 1750 s at 1.6 GHz before any block bench, so the 1.6 GHz runs cannot meet the
bound with this kit's step limit.

## Attempt 1: step sized to the cycle

The loop bench with the logic in co-simulation, trap at T/200 for 3.2 GHz and at most 1.5625 ps, LOCK_COUNT
written to 8, four register writes after reset, and a run length fixed from the model's lock. Runs of the loop bench
(schematic, the trims of the first trim table): 1557 s at tt and 3.2 GHz, 1797 s at ss and 3.2 GHz, 1617 s at ff and
3.2 GHz, 2064 s at tt and 1.6 GHz, 2519 s at ss and 1.6 GHz.

## Attempt 2: T/200 at 1.6 GHz

A step of 3.125 ps at 1.6 GHz would halve the transient there. At ff_0p735v_m40c the run stopped with the time step
too small within 0.4 ns of power-up, with the supply switched on at once and with it ramped over 0.3 and 1 ns, and
at 2 ps it stopped at 0.39 ns. The 1.6 GHz runs keep the 1.5625 ps step.

## Attempt 3: a shorter run

Three register writes in place of four (the code stays at its reset value), and a run that ends once the lock flag
has held for 16 reference cycles, with the fixed count left as the longest run. Runs with `signoff sim
signoff/strobe.toml loop --corner NAME --at fref=F` (schematic, trims of the fitted table, which settle more slowly
than the trim of 31 in attempt 1): 1745 s at tt, 1753 s at ss and 1655 s at ff at 3.2 GHz, 2134 s at tt and 2.5 GHz
(`benches/loop.py --fref 2.5G`). The 1.6 GHz runs stopped at the bench's 40-minute time-out on a machine running six
loop runs at once, and the time-out was raised to 60 minutes. The 1.6 GHz runs then took 2616 s at tt and 2800 s
at ss. In the whole sign-off run of CI, with every core busy, the same runs took 2805 s (tt) and 3010 s (ss), and
the run at ff, whose preset then sat at the slow side's end, passed 60 minutes; the time-out is now 75 minutes.

## Attempt 4: T/200 at 1.6 GHz where the kit allows it

The runs at 1.6 GHz stepped at T/200 (3.125 ps) and ran again at 1.5625 ps where the kit's models stopped. At ss
and 1.6 GHz the run at 3.125 ps took 1954 s against 3010 s, and locked to 1.56 degrees with 4.6% from the model, as
at the shorter step (`benches/loop.py --corner ss --fref 1.6G`, schematic, first detectors). At ff the models stopped
within 0.4 ns, which cost little, but at tt they stopped 27.6 ns into the run, after 44 reference cycles and about
1500 s, and the run had to start again at 1.5625 ps. Such a run passes the bench's time-out under load, so the
1.6 GHz runs keep the 1.5625 ps step. The runs at 3.2 GHz now also search the detector bench's mismatch seeds at their
own band, trim and lock control before the transistor loop, about 530 s more, and took 1954 to 2078 s in the whole
sign-off run.

## Attempt 5: the cycles and fits that the rows do not use

The bench wrapper presets the registers and passes the reset synchroniser. LOCK_COUNT is 4 in place of 8 and the
flag is held for 4 reference cycles in place of 16, so the last 16 cycles of a run still follow four in-window
samples. The line runs at every level only in the band that the model's search keeps: every band that the search
can reach runs at the rails and the ends of the tuning range, and the search never passes the band after the first
whose slow rail is late. The window's edges for the search come from steps of 1 ps. Picking the detector seeds
from runs of 8 cycles in place of 12 was tried: at ss and 3.2 GHz the shared retention of the shift fit then ended
on the edge of its range (0.98), and the run failed, so the loop keeps the detector bench's 12 cycles. Under signoff each bench runs one ngspice at a time, as signoff hands a
command one core; two at a time put 16 simulations on 8 cores. The ripple run measures one ripple period.

With the registers preset the pump could be released 6.5 reference cycles in, where the register writes released
it at 18.5. In a CI run of c1ca22e the loop run at tt and 3.2 GHz then took 1,516 CPU seconds (worst seed alder,
locked to 1.83 degrees with the flag held, 1.55 ps of static phase error, 18.4% from the model's settling), and the
run at tt and 1.6 GHz 1,845 s (8.1% from the model). At ss and 3.2 GHz, though, the settling differed from the
model's by 28.7% (Design failures, Loop bring-up), so the release stays at 18.5 cycles.

## The two-run form at 1.6 GHz

The two-run form takes the settling of the 1.6 GHz rows from the model, so it waits for a model whose decay
matches the transistors' there. With the model on the step bench's cycle means and the kept band at 24 divisions
(attempts note Loop lag, attempt 3) it does in the whole form: at 1.6 GHz the model's 1 - r lies 2.1, 4.4 and 2.1%
from the transistors' at tt, ss and ff, and its settling 1.6, 5.1 and 5.2% (CI run of 0855cdc, schematic).

The form is built as `benches/loop.py --form two-run` (`make loop FORM=two-run`). The model settles from the
45 degree preset until its lock flag, and the transistors run with the logic from power-up, released at the line's
fitted lock control moved STEP_DEG slow, for 24 reference cycles after release with the band and trim preset and a
lock count of one. Settling and retention of the step are read from the lagged law fitted to each whole short
sequence, whose fixed point stands for the settled value (measure.settling.settling_to_cycles), and the bench
fails a run whose divided clock does not come every 4 reference cycles after release. Runs at 1.6 GHz without
mismatch, commit 623f24b's bench (schematic):

| Step | Corner | CPU s | Settling apart | 1 - r apart | Lock flag |
|---|---|---|---|---|---|
| 10 deg | tt | 1,183 | 0.2% | 22.6% | low |
| 10 deg | ss | 1,114 | no figure | no figure | |
| 10 deg | ff | 1,221 | 4.9% | 7.5% | high |
| 20 deg | tt | 977 | 2.9% | 9.1% | low |
| 20 deg | ss | 967 | 4.6% | 25.7% | low |
| 20 deg | ff | 1,027 | 4.3% | 3.4% | low |

The whole-form runs of the same corners took 1,498 to 1,519 CPU seconds, so the form saves about a third of a run,
not more, because the model's block fits (about 580 s, half of it the open-loop step bench) and the 17 cycles from
power-up to release stay. The short sequence does not show the near-lock decay that the whole form reads. Its
first cycle carries the pump's release (12.3 to 7.7 degrees at tt, where the loop's gain alone takes about 1.4),
and its tail still carries the bias's settling from power-up, which the whole form has left behind by the time it
nears lock: at ss the error falls 0.1 degree a cycle at the end of the run with a ratio near 0.9 where the model
keeps 0.86, and with the settled value free in the fit the transistors' retention comes out 0.885. At ss with the
10 degree step the error never stays within a tenth of its step about that fixed point, so the run gives no
figure, and with 24 cycles the lock flag rises at one corner of six. A start from an operating point in place of
power-up, which would remove both the bias's settling and most of the cycles before release, was tried on the tt
deck: the whole strobe's operating point failed in gmin and source stepping and in ngspice's transient operating
point (Design failures, Loop bring-up). The sign-off run therefore keeps the whole form at 1.6 GHz, and the two-run
form stays a development option.

## Best figures

In the CI run of d8a5f00: 1,360 CPU seconds for the run of lock_typical at tt and 3.2 GHz, inside the plan's 25
minutes for it; 1,341 and 1,573 s at ss and ff and 3.2 GHz, 1,257 and 1,277 s with doubled wire loads, 932 to
1,070 s for the ripple runs, and 1,826 to 1,928 s at 1.6 GHz, where the plan takes the two-run form (attempts note
Sign-off run time). The bound stays open in signoff/pending for the 1.6 GHz runs.
