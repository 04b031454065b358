# dfe_timing: the marginal bit

`dfe_timing` now also times the h1 loop from the even latch's deciding edge on the bit it must only just resolve. The even summer holds 30 mV differential at the rising ckp-ckn crossing that ends tracking (half the 60 mV eye-height row), the latch held the opposite decision before, and h1 is at full scale (code 31). The bit regenerates and switches h1 in the odd summer, and the odd summer must reach 90% of its h1 step before the odd latch decides, 62.5 ps after the deciding edge. The transparent-path case from the opening edge is kept as it was.

## Stimulus

The marginal runs have their own pattern of 16 bits at 16 Gb/s, added in series with the transparent-path source, which is held at its mid level in these runs: six ones, the searched zero, a one, six zeros, the searched one and a zero. Each searched bit is placed as follows:

- It follows a run of the other sign. The even latch holds the opposite decision, and the odd latch puts the full h1 on the even summer in the direction of the searched bit, so the summer comes up from the other side and is still moving at the deciding edge.
- The odd bit after it has the other sign and arrives while the latch holds, as in the sensitivity deck of the model's characterisation.
- Sure bits of its own sign follow, so that the even output holds and the settled h1 can be read.

Sure bits are 220 mV differential at the source, as in the transparent-path runs. The level of each searched bit is found by a secant search on the even summer voltage at its deciding edge, to within 1 mV of +30 and -30 mV, in four runs at most (alterparam and reset between them). Both directions sit in every run and both are timed.

## Measurement

The h1 waveform is the odd summer output less its value in a run with the h1 DAC at code 0 and the same pattern, as in the transparent-path case. The step runs from its mean over the clock period before the even latch opens to its mean over the clock period that starts 187.5 ps after the deciding edge. In the code-0 run the latch takes the searched bits the other way, because no h1 pushes them, and its output flips only when it tracks the next sure bit.

Note that the even latch passes the odd bit before each even bit while it tracks, so its output dips whenever the odd bit has the other sign. Our first pattern averaged the settled h1 over such dips and read half the step. The windows must lie inside runs of one sign, which sets the pattern's length.

| figure (for `one` and `zero`) | meaning |
|---|---|
| `input_marginal_one_mv` | searched level, differential at the source |
| `summer_marginal_one_mv` | even summer output at the deciding edge |
| `latch_marginal_one_mv` | even latch output at the deciding edge |
| `clk_to_q_marginal_one_ps` | deciding edge to the latch output's zero crossing |
| `settle_marginal_one_ps` | latch output crossing to 90% of the odd summer's h1 step |
| `h1_step_marginal_one_mv` | size of that step |
| `slack_marginal_one_ps` | 62.5 ps less the time from the deciding edge to 90% |

`slack_marginal_ps` is the worse direction, `slack_transparent_ps` is the former `slack_ps` (the worse of codes 8 and 31 from the opening edge), and `slack_ps` is the worse of the two. The headroom figures still come from the transparent-path runs only.

## Results

At slow the marginal one fails the row by 81 ps. The latch holds only 7.2 mV at the deciding edge, and the odd summer's h1 reaches 90% of its step 134 ps after the edge, which is after the even latch has opened again and tracked the next sure one. The 30 mV one after a run of zeros is therefore not resolved within its hold at slow, as note "Data latch sensitivity in the bit stream" found for 14 mV. The zero at slow (26.7 ps) and the transparent path (12.86 ps) meet the row. The circuit was not changed here. The asymmetry was later traced to a thermal offset that the operating point leaves in the latch: the bench starts from a sure zero held for all past time, which no PRBS7 stream produces (note "Data latch sensitivity in the bit stream"). The old cell, whose units dissipate twice as much, was not rerun with balanced thermal nodes, and on the split cell the marginal one meets the row at slow (note "dfe_core loop timing after the split and the wire estimates").

At cold and tt the marginal bit does not bind. The summer rises through zero while the latch still tracks, so the latch output has already crossed zero when the deciding edge arrives (a clock-to-output of -3 to -5 ps). The latch then holds only 10 to 18 mV and regenerates from there, so the h1 pair switches late and the settling from the output crossing is 10 to 11 ps longer than in the transparent path. The searched one is the slower direction at every corner run, and needs a smaller input than the zero (an offset in the bit stream, as in note "Data latch sensitivity in the bit stream").

| corner | `slack_ps` | `slack_transparent_ps` | `slack_marginal_one_ps` | `slack_marginal_zero_ps` | run folder |
|---|---|---|---|---|---|
| tt | 28.59 | 28.59 | 32.34 | 42.11 | build/s19/dfe-tt |
| slow | -71.26 | 12.86 | -71.26 | 26.73 | build/t3/slow |
| cold | 22.84 | 22.84 | 24.19 | 36.95 | build/t3/cold |
| fast | 37.33 | 37.33 | 43.73 | 49.25 | build/s19/dfe-fast |

The searched one in detail:

| corner | input (mV) | summer at the edge (mV) | latch at the edge (mV) | clock-to-output (ps) | settling (ps) | h1 step (mV) |
|---|---|---|---|---|---|---|
| tt | -46.8 | 29.99 | 17.8 | -5.4 | 35.6 | 172.2 |
| fast | -59.4 | 30.02 | 25.7 | -6.9 | 25.7 | 185.5 |
| slow | -27.9 | 30.00 | 7.2 | -2.7 | 136.4 | 151.8 |
| cold | -28.3 | 30.02 | 10.5 | -3.2 | 41.5 | 162.4 |

The tt and fast rows come from `signoff sim signoff/lane.toml dfe_timing --corner C --out build/s19/dfe-C` on commit a663a9a, whose deck is the one described here; the tt run reproduces a first hand run of the marginal part alone. The transparent-path figures of the new deck equal those of the old one at every corner run (12.856 ps at slow, 22.842 ps at cold, 28.59 ps at tt, and the same headroom figures).

The slow and cold runs used build/t3/lane.toml, a copy of signoff/lane.toml whose dfe_timing bench has `minutes = 60`:

    signoff sim build/t3/lane.toml dfe_timing --corner CORNER --out build/t3/CORNER

## Run time

The cold run took 24.5 CPU minutes (33.7 minutes on the shared machine) and the slow run 46.5 CPU minutes (58.5 minutes), against 14.2 CPU minutes for the old deck at tt. On a machine with little else running, tt, cold and fast took 27 minutes each. The marginal case adds three search runs at cold and slow (two at tt) and the code-0 run, each 1.84 ns long. The bench therefore needs a time-out above the default 30 minutes.

## Balanced thermal start

The cause of the one/zero asymmetry was the bench's start state (note "Data latch sensitivity in the bit stream", section on its cause). From commit 569ff7a every run of `dfe_timing` first finds its own operating point (`op`, which ignores `.ic`), sets the thermal node of each device in the ten switching pairs of `dfe_core` (both summers' main pairs, both h1 pairs, both latches' clock, track and hold pairs) to the mean of its pair, and starts the transient from there: `.ic` holds those nodes during the transient's operating point and lets go at t=0. That is the state a balanced bit stream and a running clock leave. The trim cascodes and the tails keep their own temperatures, since they carry static currents. The transparent-path runs start the same way, because in the lane a transition after a run of PRBS7 also starts from balanced pairs.

| corner | `slack_ps` | `slack_transparent_ps` | `slack_marginal_one_ps` | `slack_marginal_zero_ps` | CPU s |
|---|---|---|---|---|---|
| tt | 26.72 | 26.72 | 39.66 | 38.82 | 463 |
| slow | 9.52 | 9.52 | 19.23 | 18.37 | 1036 |
| cold | 21.05 | 21.05 | 33.92 | 33.06 | 364 |
| fast | 36.29 | 36.29 | 47.81 | 46.78 | 334 |

Run: `signoff sim signoff/lane.toml dfe_timing --corner C --out build/t/dfeB_C`, deck of commit 569ff7a, one corner a process on a machine with eight cores and five to eight other runs.

- The one and the zero now resolve alike at every corner, within 0.9 ps. At slow the searched levels are -29.3 and +37.6 mV at the source, the latch holds 14.2 and -12.4 mV at the deciding edge, and the h1 step reaches 90% 47.7 and 47.8 ps after the output crossing.
- The marginal bit no longer binds. The transparent path does, and it lost 1 to 3.3 ps against the unbalanced start (12.86 to 9.52 ps at slow, 28.59 to 26.72 at tt, 22.84 to 21.05 at cold, 37.33 to 36.29 at fast). The old start held the clock, summer and h1 pairs 2 to 3 K apart, which happened to help the transparent path's transition.
- At slow the row is missed by 0.48 ps and stays pending. The lane's cell was not changed here.

The slow run took 17.3 CPU minutes, three search runs; the other corners 5.6 to 7.7.
