# DNL

DNL must stay within +-0.5 LSB over the 128 codes at 3.2 GHz at every corner with mismatch, and the design aims
at 0.45 LSB. Three parts set it: the interpolator's bow, about +-0.2 LSB without mismatch (Blocks document,
Selector), the offsets of its units, about +-0.2 LSB a step, and the spacing of the line's phases. With an ideal
interpolator, the composition of the selector bench's line and trees alone gives -0.47 to -0.55 LSB for seed three
at every corner, in the wrap interval from phase 15 to phase 0, which the end tap's static error of about +9 ps
narrows to about half its width.

## Attempt 1: the interpolator's units and the tree's edge shapers

Replays of the selector bench's second step on each corner's locked taps, and the whole composed bench on the kept
variant (`benches/selector.py --corner NAME`), outside the sign-off run, schematic. Moving edge-shaper fins from
the tree's output node to its pair node (36 and 4 fins in place of 18 and 22) flattened the first steps but left
the last at -0.23 LSB. Input pairs of 8 fins halved the units' offsets but raised the nominal bow to +0.16 to
-0.29 LSB, and 9 kohm of degeneration changed little. The kept variant gave each pair one 20-fin tail with 3 kohm
from each source to it, and 8-fin pairs.

| Corner | Seeds one to three, first-size interpolator (LSB) | Kept variant (LSB) |
|---|---|---|
| tt | +0.503 / -0.606 | +0.435 / -0.517 |
| ss | +0.621 / -0.625 | +0.552 / -0.488 |
| ff | +0.529 / -0.657 | +0.446 / -0.680 (seed three at 320 steps a period) |

The larger pairs alternate the odd and even phase spacings by +-3.5% without mismatch, slow the tree's edge to
about 88 ps, raise the interpolator's power from 0.425 to 0.493 mW, and the replay at ff with seed three stopped on
a step too small at 256 steps a period. DNL stays unmet at every corner, so the variant is not taken. The bow needs
an input edge that stays straight over about +-20 ps around its crossing, and seed three needs the die's static
phase error brought down first.
