# Room in the h1 loop: the error latch's track pair

With the balanced thermal start, `dfe_timing` at slow gave 9.52 ps of slack against the 10 ps row, set by the transparent path at full h1 (clock-to-output 10.86 ps, settling 42.12 ps), and the wire stand-in took it to -10.13 ps (note "dfe_core loop timing after the split and the wire estimates"). Both loop nodes were candidates: the summer outputs, which carry the summer's main pair, one h1 collector, the data latch's track base, the error latch's track pair and 30 fF of wire, and the latch outputs, which carry the h1 route.

We cut the error latch's track pair from four devices a side to two (Q4 and Q6 on `dp`, Q5 and Q7 on `dn` in `cml_latch`). The four were there for matching alone. The trim DAC takes out the offset they leave, and they put four bases on each summer output. The slack at slow rose to 16.85 ps on the transparent path and 20.60 ps on the marginal bit, so the row is met there on the schematic.

## Summer output node

A small-signal run (build/ac, scratch) injects a differential test current at the odd or even summer output of `rx_dfe` at slow, with the clock held and h1 at full scale, and reads the node's resistance and its -3 dB corner. The resistance is 162 ohm a side in every variant below, set by the load resistor.

| variant (slow) | time constant, odd / even summer (ps) |
|---|---|
| as drawn | 13.3 / 12.6 |
| error latch track pair two a side | 11.6 / 10.7 |
| summer main pair one a side | 12.5 / 11.8 |
| both | 10.8 / 9.9 |
| summer output wire 15 fF instead of 30 fF | 10.7 / 10.0 |
| summer at half the load and degeneration, twice the tail and twice the h1 DAC | 7.0 / 6.8 |
| the same with the error latch at two a side | 6.1 / 5.8 |

About 0.17 ps of time constant is lost for each fF on the node, so the node carries about 80 fF, of which 30 fF are the wire estimate.

## Loop timing

Every run is `dfe_timing` at slow with the deck of commit 569ff7a, on scratch copies of the netlists with only the named change (build/v, made by build/v/mk.py, run with `signoff sim -j 1 -D v=NAME build/v/lane.toml dfe_timing --corner slow`). The stand-in doubles every `cparasitic` of `dfe_core` and puts 40 ohm in each h1 route, as in the split-loop note.

| variant (slow) | code 8 slack | clock-to-output, full | settling, full | transparent | marginal one / zero | `slack_ps` |
|---|---|---|---|---|---|---|
| as drawn (pending list) | | 10.86 | 42.12 | 9.52 | 19.23 / 18.37 | 9.52 |
| summer impedance halved (V1) | 38.57 | 11.39 | 41.47 | 9.64 | 26.64 / 26.74 | 9.64 |
| error latch two a side (A) | 33.45 | 10.57 | 35.07 | 16.85 | 20.60 / 21.18 | 16.85 |
| both (V1A) | 40.93 | 11.29 | 34.89 | 16.32 | 27.64 / 28.50 | 16.32 |
| stand-in, as drawn | | 14.04 | 58.59 | -10.13 | -84.21 / -82.94 | -84.21 |
| stand-in, V1 | 29.39 | 14.30 | 54.66 | -6.46 | -65.23 / -0.14 | -65.23 |
| stand-in, A | 18.74 | 13.60 | 54.61 | -5.71 | -80.89 / -80.07 | -80.89 |
| stand-in, V1A | 31.91 | 14.19 | 53.73 | -5.42 | -63.18 / 3.68 | -63.18 |

All times are in ps. The runs took 20 to 26 minutes each, six at a time.

Halving the summer's impedance (load and degeneration resistors at twice the width, tail at Nx=12, a second h1 level DAC in parallel) halves the node's time constant and speeds the code-8 loop and the marginal bit, but leaves the transparent path at full h1 where it was. That path is set by the latch: it tracks a summer of about 80 mV, its output creeps towards a partly switched level, and the far h1 pair follows it. It would also cost about 15 mW. We did not keep it.

The error latch at two a side gains 6.6 to 7.0 ps of settling at full h1, far more than its 1.7 ps of small-signal time constant would suggest. We have not traced why. The odd error latch holds while the odd summer settles, so its track pair is off then and the small-signal run, with the clock held the other way, does not see the same load; that is our working explanation, not a measured one.

## Cost

The error latch's input offset grows by about the square root of two, since the kit's mismatch model varies each instance's area on its own. With the single-device `dfe_core` and 20 mismatch samples at tt, the largest raw offset of the four latches is 27.8 mV (24 mV in 8 samples with four a side, note "Summer offset from split tails"), every latch's offset is bracketed by its trim, and the worst residual is 0.58 mV against 8 mV (`signoff sim signoff/lane.toml offset --corner tt --samples 20`, build/runA/offset_tt).

The errlatch bench (commit bb61e35, build/runA/errlatch_CORNER) moves as follows. The linearity row at fast is now missed.

| figure | tt | slow | cold | fast |
|---|---|---|---|---|
| threshold slope, mV per code (four a side) | 1.12 | 0.92 | 0.92 | 1.30 |
| threshold slope, mV per code (two a side) | 1.09 | 0.89 | 0.90 | 1.26 |
| held level over err_retime's need, mV (four a side) | 69.5 | -6.7 | 59.8 | 106.5 |
| held level over err_retime's need, mV (two a side) | 67.9 | -4.7 | 57.7 | 108.4 |
| linearity, mV (two a side; at most 4) | 3.38 | 1.87 | 2.53 | 4.11 |

With four a side the fast linearity is 3.77 mV (build/v/e_base4_fast). The threshold bends up with the code (6.2 mV over codes 0 to 8 and 10.2 mV over codes 56 to 63 at fast), and the line's distance is largest at code 0.

Two attempts to keep the linearity were run at fast and slow, each on a scratch copy of the cells:

- Three devices a side (Q10 and Q11 taken out): the errlatch bench at fast stops with "timestep too small" at 5.88 ns, as attempts 6, 7 and 10 of note "Error latch threshold from dlev" did, and `dfe_timing` at slow gives 13.28 ps on the transparent path, which leaves no room for the split cell.
- Two a side with 10 fF (cap_cmim 2.6 um square) from each emitter node `ea` and `eb` to vss, to give back the emitter capacitance of the two devices taken out: at slow the held level falls to -6.7 mV and the linearity is 1.78 mV, and at fast the bench stops with "timestep too small" at 3.13 ns.

Neither was kept. The linearity row at fast is on the pending list with these two attempts.

The lane on the single-device `dfe_core` with this error latch (commit bb61e35, `signoff sim signoff/lane.toml lane --corner CORNER`, build/runA/lane_CORNER) carried PRBS7 without an error at every corner, 424 branch bits and 16 word bits. Its summer eye fell by 5 to 7 mV at slow, cold and fast, with the VGA trained two codes lower at slow, cold and fast and h0 unchanged at slow (within 3.1% of the clocked threshold):

| figure | tt | slow | cold | fast |
|---|---|---|---|---|
| summer eye height, mV (four a side, CI run of commit 951b5e6) | 61.6 | 53.5 | 58.4 | 57.3 |
| summer eye height, mV (two a side) | 61.2 | 46.5 | 51.0 | 51.9 |
| VGA / CTLE / h1 codes (four a side, same CI run) | 17 / 4 / 4 | 23 / 5 / 7 | 16 / 4 / 5 | 19 / 3 / 4 |
| VGA / CTLE / h1 codes (two a side) | 17 / 4 / 4 | 21 / 5 / 7 | 14 / 4 / 5 | 17 / 3 / 4 |
| model agreement, % | 10.5 | 14.9 | 15.8 | 16.6 |

We have not found why the eye fell. The summer output is lighter and faster with two devices a side, so less VGA gain reaches the same h0, and the summer eye then carries more of the residual that a slower node filtered. This is a reading of the figures, not a measured cause.

## The split cell

The split `dfe_core` of note "dfe_core floorplan", drawn again on this error latch (commit 36dd624), gives at slow 11.07 ps on the transparent path (clock-to-output 13.73 ps, settling 37.69 ps) and 20.04 / 20.12 ps on the marginal one and zero, and 26.13, 20.74 and 34.90 ps at tt, cold and fast (`dfe_timing`). The offset bench with 20 mismatch samples at tt gives a largest raw offset of 29.6 mV, every latch bracketed and a worst residual of 0.52 mV. The clock swing at the latches is 85.1 mV at slow and 92.7 mV at cold against 80. The lane (`signoff sim signoff/lane.toml lane --corner CORNER`, build/runS/lane_CORNER) started from its power-up transient at every corner and carried PRBS7 without an error; the clean-clone CI run of commit ccd3600 printed the same lane figures, with transistor runs of 34.1, 31.5, 34.9 and 37.9 CPU minutes:

| figure | tt | slow | cold | fast |
|---|---|---|---|---|
| errors in 424 branch bits and 16 word bits | 0 | 0 | 0 | 0 |
| summer eye height, mV; width, UI | 61.5; 0.86 | 51.7; 0.74 | 51.7; 0.79 | 56.9; 0.81 |
| h0 / clocked threshold of dlev 48, mV | 42.5 / 47.5 | 42.7 / 43.2 | 39.6 / 44.2 | 42.1 / 50.5 |
| h0 from the threshold, % (at most 15) | 10.5 | 1.4 | 10.5 | 16.6 |
| VGA / CTLE / h1 codes | 17 / 4 / 4 | 21 / 6 / 7 | 14 / 4 / 5 | 17 / 3 / 3 |
| model against the transistors, % | 9.8 | 11.7 | 14.6 | 16.5 |
| CPU minutes of the transistor run | 41.3 | 38.6 | 42.2 | 44.6 |

The own row on h0 was then missed at fast (16.6% against 15, 12.9% before this change). On the codes trained once the error bits were paired with data[6] and data[7] it is met at every corner (4.1 to 7.5%, lanes of commit 22ccf2c).

## Wires

The stand-in still fails on every variant. The marginal bit is the worst case: with 40 fF and 40 ohm on each latch output the latch is still at its threshold when it decides (0.4 mV on A), so 30 mV at the summer is no longer resolved in one hold. That node is the latch's own, and the faster summer of V1 does not help it. A layout must therefore keep the h1 routes at or under the 20 fF that the schematic carries, or the latch must get faster (more current at the same swing). The split cell and its wires are in note "dfe_core floorplan".
