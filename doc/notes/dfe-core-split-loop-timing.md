# dfe_core loop timing after the split and the wire estimates

Splitting the track, hold, clock and h1 pairs of `dfe_core` into two Nx=1 units a side, and adding the h1 crossing and the error-latch wires (note "dfe_core floorplan"), took the `dfe_timing` slack at slow from 12.86 ps to 6.53 ps. The row asks for at least 10 ps at slow, so it is now missed by 3.5 ps, and the split is held out of the product schematic until the loop has room. The first runs below were made before the marginal bit was added to `dfe_timing` (note "dfe_timing: the marginal bit"), so their slack is the transparent path's.

| figure (slow) | before | after |
|---|---|---|
| clock-to-output, code 8 (ps) | 7.72 | 11.14 |
| settling, code 8 (ps) | 26.07 | 29.52 |
| clock-to-output, full scale (ps) | 10.4 | 13.89 |
| settling, full scale (ps) | 39.2 | 42.08 |
| slack_ps (full scale sets it) | 12.86 | 6.53 |

The after figures are from build/t5-after-dfe-slow. The before run (build/t5-before-dfe-slow, on a copy of the tree before the change in build/t5-base) gave the code-8 figures and was then stopped by signoff's 30-minute limit on a loaded machine, so its full-scale column is the CI figure quoted in the design review (clock-to-output 10.4 ps, slack 12.86 ps), whose code-8 clock-to-output (7.7 ps) it matches. At tt the slack went from 28.59 to 23.01 ps (build/t5-before-dfe-tt, build/t5-after-dfe-tt). At cold the slack is now 16.64 ps and the largest forward base-collector voltage 0.529 V (build/t5-after-dfe-cold). The cold run was not repeated on the old tree, and note "dfe_timing: settled h1 and real loads" gives 22.8 ps and 0.558 V from an earlier state of the cells.

## Cause

Both loop nodes carry more capacitance, and the latch switches at a lower current density.

- Each latch output (`de_p`, `de_n`, `do_p`, `do_n`) gains a second track and hold collector, a second hold base and a second h1 base (behind the route's 20 ohm). Its wire goes from 20 fF to 26 fF, since the output bus along the wider latch row (10 fF) now comes on top of the crossing route (16 fF).
- Each summer output gains a second h1 collector, a second track base in its latch and the 7.5 fF of wire to its error latch.
- The latch units run at 1.25 mA instead of 2.5 mA, which costs about 8% of fT.

The clock-to-output grows by 2.0 ps at tt and by 3.4 to 3.5 ps at slow, and the settling by 2.9 to 3.6 ps at both corners. We have not run the split without the wires (or the wires without the split), so the share of each is not known.

## Marginal case on the split cell

The marginal case of `dfe_timing` (note "dfe_timing: the marginal bit") meets the row on the split cell at slow, so the transparent path alone sets `slack_ps` there (build/latch/base-slow).

| figure (slow, split cell) | one | zero |
|---|---|---|
| searched input at the source (mV) | -16.38 | 28.43 |
| even summer at the deciding edge (mV) | 30.01 | -30.02 |
| even latch at the deciding edge (mV) | -0.61 | -4.63 |
| clock-to-output (ps) | 0.19 | -1.25 |
| settling (ps) | 49.81 | 44.07 |
| slack (ps) | 12.51 | 19.68 |

The one is still the harder bit. The cause is a thermal offset that the operating point leaves in the latch, not a property of the lane's bit stream (note "Data latch sensitivity in the bit stream"). The split halves each unit's dissipation, and with it that offset, which is consistent with the marginal one failing by 81 ps on the old cell and passing here.

The other candidates were checked in the same runs at slow (build/latch/diag, d1 to d3):

- Regeneration of the hold pair. After the deciding edge the latch output grows from 10 to 20 mV in 4.5 ps and from 20 to 40 mV in 8 ps, and reaches 90% of its held level about 40 ps after it passes 7 mV. The one and the zero regenerate alike once the thermal offset is taken out, so the regeneration sets the marginal slack but not the asymmetry.
- Trim pair and idac outputs. The trim cascodes carry constant current, and their emitters (`itr_dep`, `itr_den`) move by less than 1 mV over the whole run, the same with and without the thermal offset.
- Tail node. `lc_e` is at 0.641 V at the one's deciding edge and 0.644 V at the zero's, the same with and without the thermal offset.
- Loads on the latch outputs. The demux front latch and the odd latch's and error latch's track pairs are in hold while the even latch tracks, and the h1 route is 20 ohm. They set the node's time constant for both bits alike.

We did not rerun the old cell.

## Transparent path at full h1

In the transparent path at full scale the latch tracks an even summer of about 80 mV, because the odd latch's h1 takes about half of the main cursor. The track pair is then only partly switched, and the latch output in track stops near 120 mV against 180 mV in hold. The far h1 pair is not fully switched at 120 mV, so the odd summer's h1 creeps towards its settled value and reaches 90% only 56 ps after the opening edge (build/latch/diag/tp_base.raw). At code 8 the summer the latch tracks is larger and the step settles 12.6 ps sooner from the output crossing.

| time after the opening edge (ps) | 15 | 25 | 35 | 45 | 55 |
|---|---|---|---|---|---|
| even latch output (mV) | 17 | 78 | 103 | 115 | 120 |
| odd summer's h1, fraction of its step | 0.18 | 0.47 | 0.69 | 0.83 | 0.90 |

## Attempts

Every attempt was measured with `dfe_timing` in build/latch/lane.toml, a copy of signoff/lane.toml whose `dfe_timing` bench has `minutes = 110`:

    signoff sim build/latch/lane.toml dfe_timing --corner CORNER --out build/latch/NAME

| run | corner | clock-to-output, full (ps) | settling, full (ps) | `slack_transparent_ps` | `slack_marginal_one_ps` | `slack_marginal_zero_ps` | `slack_ps` | folder |
|---|---|---|---|---|---|---|---|---|
| split cell | slow | 13.89 | 42.08 | 6.53 | 12.51 | 19.68 | 6.53 | build/latch/base-slow |
| 1 | slow | 9.02 | 45.42 | 8.07 | 13.13 | 25.66 | 8.07 | build/latch/a1-slow |
| 1 | tt | 7.07 | 30.49 | 24.94 | 33.64 | 37.79 | 24.94 | build/latch/a1-tt |
| 2 | slow | 12.32 | 40.40 | 9.78 | not run | not run | | build/latch/a2-slow |
| 2 | tt | 8.60 | 28.36 | 25.54 | 34.84 | 37.68 | 25.54 | build/latch/a2-tt |
| 3 | slow | 14.13 | 37.97 | 10.40 | not run | not run | | build/latch/a3-slow |

| run | corner | `tail_vce_min_v` | `summer_tail_vce_min_v` | `vce_max_v` | `vbc_forward_max_v` |
|---|---|---|---|---|---|
| split cell | slow | 0.550 | 0.985 | 1.286 | 0.252 |
| 1 | slow | 0.511 | 0.985 | 1.297 | 0.284 |
| 1 | tt | 0.522 | 1.040 | 1.402 | 0.335 |
| 2 | slow | not printed | not printed | 1.297 | 0.284 |
| 2 | tt | 0.522 | 1.040 | 1.400 | 0.335 |
| 3 | slow | not printed | not printed | 1.296 | 0.289 |

**Attempt 1: latch units back at the density of one unit.** Each data-latch tail was doubled (Q11 and Q28 at Nx=8, R6 and R15 at m=8) and the loads halved (R7, R8, R16 and R17 at w=8 um, R9 and R18 at w=20 um), so a switched unit carries 2.5 mA and the swing is unchanged. The cost is 5 mA more from `vcc`, about 12.5 mW at tt. At slow the clock-to-output at full scale fell by 4.9 ps but the settling grew by 3.3 ps, so the slack gained only 1.5 ps and the row is still missed. At code 8 the slack went from 21.84 to 24.15 ps, and at tt the transparent slack from 23.01 to 24.94 ps. The faster latch also helps the marginal bits (13.13 and 25.66 ps at slow), although each unit now dissipates twice as much and the operating point's thermal offset doubles with it. Note that the trim pair acts at the latch outputs, where its offset is divided by the track pair's transconductance. That doubles, so we expect a trim code to move the latch threshold half as far and the trim range to halve. The offset bench has not been run on this attempt.

**Attempt 2: attempt 1 with a larger latch swing.** R7, R8, R16 and R17 were narrowed to 6.2 um (about 30% more resistance) with R9 and R18 kept at 20 um, so the high output level stays and the swing grows by about 30%. The aim is a latch output in track that switches the far h1 pair further at full scale. At slow the clock-to-output at full scale grew by 3.3 ps against attempt 1 and the settling fell by 5.0 ps, so the transparent slack rose to 9.78 ps, 0.22 ps short of the row. At code 8 the slack is 25.74 ps. The forward base-collector voltage of the hold pair rose from 0.18 to 0.25 V at slow, still under the latch tails' 0.28 V, which set `vbc_forward_max_v`. The run was stopped after the transparent path, because its marginal searches would not have ended before this report, so at slow the marginal case and the tail and summer headroom figures (printed only at the end of the deck) were not measured. The offset bench was not run. At tt the slack is 25.54 ps (24.94 ps in attempt 1) and the marginal bits give 34.84 and 37.68 ps.

**Attempt 3: attempt 1 with a swing 50% larger.** R7, R8, R16 and R17 were narrowed further to 5.3 um (1.5 times the resistance of attempt 1), with R9 and R18 at 20 um. At slow the transparent slack is 10.40 ps and meets the row (code 8: 26.59 ps). The clock-to-output grew by another 1.8 ps and the settling fell by another 2.4 ps. The hold pair is now forward biased by 0.29 V from base to collector at slow, which sets `vbc_forward_max_v` there (0.289 V). The run was stopped at the deadline of this work, after its marginal search had placed the one at -16.1 mV and the zero at 28.0 mV but before the code-0 reference run, so the marginal slack at slow is not measured. The tt run was stopped before its first figure. The marginal case at slow, tt, cold and fast, the offset bench and the wire stand-in are still to run on this attempt.

Attempt 3 is the first to meet the row's transparent path at slow, by 0.40 ps. It is not adopted yet, because its marginal case, the other corners (where the hold pair's forward bias grows) and the offset bench have not run. Every attempt costs about 12.5 mW and halves the trim range. Beyond the latch, the transparent path is set by the odd summer's settling and by the small summer the latch tracks at full h1, and the wire stand-in below shows the summer output to be the most sensitive node.

## Wire stand-in

Review finding T3 asks for the slack at slow with every estimated wire capacitance and route resistance doubled. We ran it on attempt 1, the best attempt measured in full, with a copy of that run's deck in which the `rx_dfe` instance carries `wire_scale=2` (build/latch/wire2-a1/run.sp, run by hand with ngspice beside the same cells.spice).

| figure (slow, attempt 1) | `wire_scale` 1 | `wire_scale` 2 |
|---|---|---|
| clock-to-output, code 8 (ps) | 6.28 | 8.75 |
| settling, code 8 (ps) | 32.08 | 47.67 |
| slack, code 8 (ps) | 24.15 | 6.09 |
| clock-to-output, full scale (ps) | 9.02 | 11.71 |
| settling, full scale (ps) | 45.42 | 63.86 |
| slack, full scale (ps) | 8.07 | -13.07 |

With the wires doubled the transparent path misses the row by 23 ps, and 18.4 of the 21.1 ps lost are in the settling of the odd summer. The largest estimate on that node is the 30 fF of CW10 and CW11, which doubles with the rest. The run was stopped after the transparent path, to free the machine for attempt 2, so the marginal case with doubled wires was not measured. `slack_ps` with doubled wires can be no better than -13.07 ps. The stand-in has not been run on attempts 2 and 3.

The split cell was drawn as commit c54280d on a branch that was never merged, and the attempts were kept as build/latch/dfe_core.a1.sch to a3.sch. Neither the branch nor those files survived the move to a new machine, so the split cell was described here and in the note "dfe_core floorplan", and was later drawn again from them. It is the product cell now, with the error latch's track pair at two devices a side, which gives the loop 11.07 ps at slow (note "Room in the h1 loop: the error latch's track pair").

## Wire stand-in on the lane's cell

The stand-in was then run on the cell that the lane used at the time (single-device pairs), with the balanced thermal start of commit 569ff7a, at slow. Every `cparasitic` in `dfe_core` was doubled (summer outputs 30 to 60 fF, latch outputs with the h1 crossing 20 to 40 fF, the inner nodes 3 to 6 fF and 5 to 10 fF), and each h1 route got 40 ohm in series at the far summer's h1 pair bases, twice the 20 ohm that the floorplan estimates for the split cell's route, with the route's doubled capacitance left at the latch end. The netlist was a copy of the cells' netlists with only `dfe_core` edited (build/wire/xschem), run with `signoff sim -j 1 build/wire/lane.toml dfe_timing --corner slow --out build/wire/slow`, a copy of the configuration that points at those netlists.

| figure (slow, lane's cell) | estimates as drawn | doubled, 40 ohm routes |
|---|---|---|
| transparent path, h1 full scale: clock-to-output, ps | 10.86 | 14.04 |
| transparent path: settling to 90%, ps | 42.12 | 58.59 |
| `slack_transparent_ps` | 9.52 | -10.13 |
| marginal one: searched level at the source, mV | -29.3 | -5.4 |
| marginal one: latch at the deciding edge, mV | 14.2 | -1.2 |
| `slack_marginal_one_ps` / `slack_marginal_zero_ps` | 19.23 / 18.37 | -84.21 / -82.94 |
| `slack_ps` | 9.52 | -84.21 |

With the wires doubled the marginal bit is no longer resolved within its hold: 30 mV at the summer leaves the latch still on the wrong side at the deciding edge (-1.2 mV for the one), and the h1 step reaches 90% only 146 ps after the output crossing. The transparent path loses 19.6 ps, most of it in the summer's settling as on the split cell. The loop therefore has no room for a layout's wires: before `dfe_core` is drawn, the summer output node and the latch need the room that the issue's second step asks for. The run took 26.4 CPU minutes.
