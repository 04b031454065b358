# dfe_core loop timing after the split and the wire estimates

Splitting the track, hold, clock and h1 pairs of `dfe_core` into two Nx=1 units a side, and adding the h1 crossing and the error-latch wires (doc/notes/dfe-core-floorplan.md), took the `dfe_timing` slack at slow from 12.86 ps to 6.53 ps. The row asks for at least 10 ps at slow, so it is now missed by 3.5 ps, and the split is held out of the product schematic until the loop has room. These runs were made before the marginal bit was added to `dfe_timing` (doc/notes/dfe-timing-marginal.md), so the slack here is the transparent path's.

| figure (slow) | before | after |
|---|---|---|
| clock-to-output, code 8 (ps) | 7.72 | 11.14 |
| settling, code 8 (ps) | 26.07 | 29.52 |
| clock-to-output, full scale (ps) | 10.4 | 13.89 |
| settling, full scale (ps) | 39.2 | 42.08 |
| slack_ps (full scale sets it) | 12.86 | 6.53 |

The after figures are from build/t5-after-dfe-slow. The before run (build/t5-before-dfe-slow, on a copy of the tree before the change in build/t5-base) gave the code-8 figures and was then stopped by signoff's 30-minute limit on a loaded machine, so its full-scale column is the CI figure quoted in the design review (clock-to-output 10.4 ps, slack 12.86 ps), whose code-8 clock-to-output (7.7 ps) it matches. At tt the slack went from 28.59 to 23.01 ps (build/t5-before-dfe-tt, build/t5-after-dfe-tt). At cold the slack is now 16.64 ps and the largest forward base-collector voltage 0.529 V (build/t5-after-dfe-cold). The cold run was not repeated on the old tree, and doc/notes/dfe-timing-settled-h1.md gives 22.8 ps and 0.558 V from an earlier state of the cells.

## Cause

Both loop nodes carry more capacitance, and the latch switches at a lower current density.

- Each latch output (`de_p`, `de_n`, `do_p`, `do_n`) gains a second track and hold collector, a second hold base and a second h1 base (behind the route's 20 ohm). Its wire goes from 20 fF to 26 fF, since the output bus along the wider latch row (10 fF) now comes on top of the crossing route (16 fF).
- Each summer output gains a second h1 collector, a second track base in its latch and the 7.5 fF of wire to its error latch.
- The latch units run at 1.25 mA instead of 2.5 mA, which costs about 8% of fT.

The clock-to-output grows by 2.0 ps at tt and by 3.4 to 3.5 ps at slow, and the settling by 2.9 to 3.6 ps at both corners. We have not run the split without the wires (or the wires without the split), so the share of each is not known.

## Fix

Not fixed here. The ways to try, in the order we would try them:

- Hold the latch units at the density of one unit (2.5 mA each) by doubling each data-latch tail and halving R7 to R9 and R16 to R18. The swing stays, the output time constant halves, and the cost is about 12.5 mW for both latches.
- Take load that buys no gain off the loop nodes, for example the trim pair's collectors on the latch outputs (the trim could act on the summer side) and the error latch's four track units a side on the summer outputs (T3 of the review).
- Shorten the crossing with a tighter floorplan, or run it in a thicker upper metal with more spacing to cut the coupling.

Until one of them is in, the row belongs on the pending list with this reason. A what-if run with `wire_scale=2` on the `rx_dfe` instance (review finding T3) will take the slack further down.
