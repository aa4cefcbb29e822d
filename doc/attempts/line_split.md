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
