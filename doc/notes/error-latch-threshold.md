# Error latch threshold from dlev

The error latch decides whether the summer output is above the data level `dlev`. In the first lane `dlev` was a steady current into `qp` through a cascode. It set the threshold while the latch tracked, but it also stayed on while the latch held, so a held one was smaller than a held zero (+127 mV against -281 mV at `dlev` 32, fast), and near full code a one was barely held.

## Clocked threshold current

The `dlev` current now passes through its own clock pair. Q18 (base `ckt`) conducts it while the latch tracks, and Q19 (base `ckh`) while it holds. In hold the current comes from `top` through the diode Q21, so the drop on R6 is the same in both phases and the held levels are symmetric.

We first took Q18's collector straight to `qp`. Two things went wrong:

- Q18 and Q19 sat with their emitters near 0.8 V and their collectors near VCC - 0.1 V, 1.60 V Vce at tt and full code (build/dac/idac_op.sp), which is at the npn13G2 limit and over it at fast.
- At the clock edge the `dlev` current left `qp` before the track pair's own current had decayed, so `qp` rose first and the hold pair latched a one. At code 32 (tt) every input down to 74 mV was decided as one, against a static threshold of 86 mV.

Q18's collector now goes to `eb`, the emitter node of the `qp` half of the track pair. The current then flows through that half, the static threshold is set by R3 (100 mV per mA at tt, against 135 mV per mA into `qp`), and Q18 works at 0.6 V Vce.

Q18's collector adds clock-coupled capacitance to `eb` only. With nothing on `ea` the threshold at code 0 was 3.8 mV (tt). Q22, a copy of Q18 with its collector on `ea` and its emitter on `ckh`, balances it. It never conducts, because its base-emitter voltage is at most the clock swing. With it the threshold at code 0 is 1.0 mV.

## Why the decided threshold is lower than the static one

The decided threshold is only 55% of the static one (68 mV against 124 mV at code 63, tt). Probing the currents at the edge (build/errlat/wave.sh, tt, code 63, input 68 mV after a sure zero) showed why. The threshold of the degenerated pair is `dlev` times R3 only while the tail carries its full current. As Q1 turns off, the track pair keeps conducting for about 10 ps while its emitter nodes charge, and through that tail the pair sees the full input with a shrinking share of `dlev`. Q18's emitter node `idlev` carries the DAC's wire and switch capacitance, so Q18 lets go of its current slightly before Q1, and the `qp` half goes dark first. Between the end of tracking (-47 mV at the output) and the start of regeneration the output moves by +33 mV toward a one.

## Memory

The latch does not fully forget its previous decision during the 62.5 ps of tracking. After a sure zero its threshold is about 3 mV higher than after a sure one (tt, code 0). The errlatch bench therefore ramps every code twice, once between sure zeros and once between sure ones, and takes the mean.

## Why a near decision is held low at slow

At slow the clock receiver delivers 165 mV of swing, and the Nx=1 clock pair still leaves 0.115 mA (7% of the tail) in the track pair during hold (build/errlat/wave.sh, slow, code 0, input 5 mV below the threshold after a sure one). The next bit arrives during the hold and steers that residue against the held decision, so a decision 5 mV from the threshold ends the hold about 40 mV short of a sure one (132 against 171 mV in the errlatch bench).

## Attempts on range and held level

Quick figures come from build/errlat/dyn.sh, which bisects the level of the decision that follows a sure one or zero (the third clock edge of the errlatch bench circuit, no ramp), and then reports the level held at the end of hold 5 mV either side of that threshold. Bench figures come from benches/errlatch.sp.

| attempt | change | figures | outcome |
|---|---|---|---|
| 1 | R2 and R3 at 190 ohm, with the base delay of attempt 5 | dyn.sh slow: 152 mV at code 63 (2.4 mV per code), near decisions held 105 to 139 mV | rejected, the held level falls, and see headroom below |
| 2 | attempt 1 with the tail at 2.5 mA (Q3 Nx=5, R1 m=5) | dyn.sh slow: 166 mV at code 63 (2.64 mV per code), held 157 to 218 mV | rejected for headroom |
| 3 | tail at 2.5 mA, R2 to R5 at 80 ohm, R6 at 31 ohm, base delay | dyn.sh slow: 78 mV at code 63, held 94 to 143 mV | rejected, worse on both counts |
| 4 | 20 or 40 fF from `ckh` to `lt`, to charge the tail nodes from the clock | dyn.sh tt: 64 to 68 mV at code 63, against 68 mV | no effect |
| 5 | base delay: Q18 and Q19 driven from `ckt` and `ckh` through 300 ohm (rppd 1/0.9 um), each base with 40 fF (cap_cmim 5.1/5.1 um) to vss, so the dlev pair switches about 12 ps after the clock pair and `dlev` stays on `eb` until the track current has gone | dyn.sh tt: 105 mV at code 63, against 68 mV, static threshold unchanged at 124.4 mV | see attempt 7 |
| 6 | Q1 and Q2 at Nx=2 | dyn.sh slow, code 0: smallest near held level 154 mV, against 137 mV. Errlatch bench, slow: held one / zero 153 / 148 mV against a need of 139 mV (margin +9.3 mV), slope 0.88 mV per code, linearity 1.80 mV, code 0 at 1.00 mV, Q3 collector-emitter 0.564 V. Errlatch bench, fast: the code 32 ramp after sure ones stopped with "timestep too small" at 1.6225 ns, and we ended the run there | withdrawn, the fast bench does not run |
| 7 | attempts 5 and 6 together | errlatch bench, tt / slow / cold: slope 1.66 / 1.33 / 1.39 mV per code, linearity 1.16 / 0.47 / 0.91 mV, code 0 at 0.20 / 0.17 / 0.04 mV, level margin +70.7 / +1.3 / +60.5 mV, Q3 collector-emitter at cold 0.403 V (0.371 V before). At fast, code 0 and several other ramps stop with "timestep too small", again 6 to 7 ps after a hold edge | withdrawn, the fast bench does not run |

The committed circuit is therefore the one described above, unchanged. Attempt 7 is the best circuit we found, and attempt 6 alone meets the held level at slow. Both stop at fast in the same way, while the unchanged latch runs every code there. Each of attempts 5 and 6 alone ran code 0 at fast without the fault (build/errlat/fx), so the fault depends on the code and on the ramp rather than on one of the changes. It looks like the VBIC NaN inside one Newton iterate that was met before on regenerating latches, and we could not trace it in the time left. Both changes also add load to the clock lines (twice the base capacitance of Q1 and Q2, and 40 fF behind 300 ohm on each line of each error latch), which the clock bench would have to confirm. Three attempts on the range have been recorded, so the range row stays at its present figure.

With `dlev` on `eb`, the range cannot be met inside this block within the headroom rules. The static threshold at full code is bounded by about 0.7 times the tail current times R3, because the pair must still be able to carry `dlev` in its `qp` half. The same product is the drop of `lt` below the track emitters when the data steer the pair fully, and it sets the forward base-collector voltage of Q1 (0.36 V at fast, state s1 of oplimit). The `qp` low level in track at full code sets that of Q5 to Q11, which at 0.379 V are already the worst devices of oplimit at fast. Attempt 2 needs about 0.2 V more on both. Reaching 2.5 mV per code at slow needs about twice the present product, even with the delay of attempt 5, so the summer output level, the clock high level or the latch's load level would have to move by about 0.15 to 0.2 V, outside this block.

## Threshold pair into the outputs

We then tried the threshold pair of the plan. Q18 keeps `idlev` as its own tail, but its collector goes to `qp` through a cascode Q23 (node `tq`) instead of to `eb`, so the track pair no longer carries `dlev` in one half. Q19 and the diode Q21 are unchanged, so `dlev` still flows from `top` in hold and the held levels stay symmetric. Q22 is removed. Q24, an off copy of Q23 with its emitter tied to its base, loads `qn` and `dp` as Q23 loads `qp` and `dn`.

Q23's base was first tied to `top`. Q18 then keeps about 0.1 V forward base-collector at tt, but Q23 itself sees the whole R4 drop in track at full code (about 0.36 V at tt), 0.08 V more than Q5 to Q11 see with their base on `dn`. With the base on `dn`, Q23 sees exactly what Q5 to Q11 see, and `tq` sits one Vbe under `dn`, near where `eb` sat. In the operating points of the slow runs (q/b_v10_slow) Q18 has at most 0.28 V forward base-collector. Unlike `eb`, however, `tq` follows `dn` down by half the differential input while Q18 conducts, so a large one raises Q18's forward base-collector voltage by as much (0.38 V for a 200 mV one at slow, estimated). The bench's own Q18 figures still probe `eb`, so this must come from oplimit, which was not run on these variants.

The static threshold gains the Vbe difference of the track pair, which is no longer balanced at the threshold. It is R3 times `dlev` plus 2 Vt atanh(`dlev` / tail), for the same drop of `lt`. At code 63 it is 161.4 mV at tt and 172.8 mV at slow, against 124.4 mV with `dlev` on `eb` (q/run_v8a_tt, q/run_v8a_slow and q/run_v0_tt below). If the latch decided on the static threshold, that would be 2.56 to 2.74 mV a code.

The latch decides elsewhere, and where depends on how long `dlev` stays on `qp` after Q1 lets go of the track pair:

- Without a delay the decided threshold is 64 to 69% of the static one at code 63 (attempt 8).
- A base delay on Q18 and Q19 buys reach, but the threshold bends up with the code (attempt 9). A degenerated pair at a fixed input keeps its differential current while its tail falls, until the tail reaches that current. `dlev` should therefore leave `qp` when the falling track current reaches `dlev`, which is earlier in the edge at a larger code, so a delay that is right at small codes is too long at large ones.
- A capacitor on `tq` keeps Q23 conducting after Q18 lets go, with a charge that grows only logarithmically with `dlev`. It bends the threshold the other way and keeps it within the linearity row at tt and slow (attempt 11). The current that stays on `qp` early in the hold, however, works against a one that is still regenerating from a small difference, and at slow a near one is then held at 87 to 104 mV against the 139 mV that err_retime needs.
- Every variant needs Q1 and Q2 at Nx=2 for the held level at slow. With them the fast bench of attempt 10 again stops with "timestep too small" in three of its eighteen ramps, as in attempts 6 and 7, while that of attempt 12 runs every code.

So far every variant that reaches 2.5 mV a code either misses the linearity row or holds a near one too low at slow. Without a delay (attempt 12) the slope is 1.4 to 1.8 mV a code, and both rows are still just missed when all nine codes are run.

### Bench for these attempts

Attempts 10 to 12 ran a copy of benches/errlatch.sp (build/h5/errlatch.a8.sp) with wider ramps. It sweeps the static threshold to 0.4 V, runs the coarse ramp up to 1.5 times the static threshold plus 30 mV, and places the sure one 50 mV above the ramp (at least 150 mV). It also looks for the coarse flip only while the clock is in the upper half of its hold level. In track the output follows the static threshold, which lies below the decided one when `dlev` stays on `qp`, and without the gate the coarse flip of code 48 in q/b_v8k_tt was found about 10 mV low and its fine ramp did not bracket the threshold. The q/b_* runs of attempts 9 and 10 had the wider ramps but not yet the gate. The committed bench is unchanged, because the committed circuit does not need these changes.

### Attempts 8 to 12

Folders are under build/h5/. Folders named q/run_* come from a quick deck (q/run.sh) that runs only the coarse ramps of the bench, 16 decisions between 0.2 and 1.5 times the static threshold, so those thresholds are good to about 15 mV. Folders named q/b_* run the bench itself on a hand-written netlist of the variant at a subset of codes (q/runb.sh), and a8-errlatch-* are `signoff sim signoff/lane.toml errlatch --corner C` on the drawn circuit (build/h5/cml_latch.a8.sch). The q/b_* figures are the bench's own figures over the codes that were run.

| attempt | change | figures | outcome |
|---|---|---|---|
| 8 | `dlev` into `qp` through Q23, base on `top` (v8a) or on `dn` (v8b), no delay | decided threshold at code 0 / 32 / 63: v8a tt 2 / 51 / 103 mV (q/run_v8a_tt), v8a slow 2 / 48 / 97 mV (q/run_v8a_slow), v8b tt 1 / 51 / 111 mV (q/run_v8b_tt), against 2 / 33 / 74 mV for the committed circuit (q/run_v0_tt) | range missed, 1.5 to 1.8 mV a code |
| 9 | attempt 8 (v8b) with Q18 and Q19 driven through a base resistor: 150 ohm (v8f), 300 ohm (v8d), 300 ohm and 13 fF (v8g), 300 ohm and 40 fF (v8c) | v8d tt: slope 2.18 mV a code, linearity 5.15 mV (q/b_v8d_tt, codes 0 to 63 by 16). v8d slow: 1.99, 4.69 mV, level margin -19.2 mV (q/b_v8d_slow, codes 0, 32, 63). v8g tt: 2.81, 8.32 mV (q/b_v8g_tt). v8c tt: 95 mV at code 32 and 246 mV at code 63 (q/run_v8c_tt). v8d with Q1 and Q2 at Nx=2, fast: 2.40, 9.15 mV (q/b_v8d2_fast, codes 0, 32, 63) | rejected, the threshold bends up with the code |
| 10 | v8d with 63 fF (cap_cmim 6.5/6.5 um) from `tq` to vss and Q1 and Q2 at Nx=2, drawn (v8k) | slow: slope 3.29 mV a code, linearity 9.95 mV, code 0 at 0.92 mV, monotonic, near one / zero held at 87.3 / 127.0 mV against a need of 138.8 mV (margin -51.6 mV), Q3 collector-emitter at least 0.569 V (a8-errlatch-slow). Fast: the ramps of codes 24, 40 and 63 after sure ones stopped with "timestep too small", no figures (a8-errlatch-fast). tt without Nx=2: 1, 49, 94 mV at codes 0, 16, 32 and 202 mV at code 63 after sure ones (q/b_v8k_tt, code 48 not bracketed by the ungated coarse ramp) | withdrawn, held level at slow, linearity, and the fast bench does not run |
| 11 | attempt 10 without the base resistors, so only the `tq` capacitor delays `dlev` (v9a) | tt: slope 2.81 mV a code, linearity 3.81 mV, code 0 at 1.19 mV, margin +57.3 mV (q/b_v9a_tt). Slow: 2.82, 2.36 mV, 0.92 mV, near one held at 103.6 mV, margin -35.3 mV (q/b_v9a_slow). Codes 0 to 63 by 16 | withdrawn, held level at slow |
| 12 | attempt 8 (v8b) with Q1 and Q2 at Nx=2, no delay (v10) | codes 0 to 63 by 8 at slow and fast (two runs each, merged in q/b_v10_slow_all and q/b_v10_fast_all): slow: slope 1.57 mV a code, linearity 3.10 mV, code 0 at 0.19 mV, monotonic, near one / zero held at 149.0 / 134.1 mV against 138.8 mV (margin -4.8 mV). Fast: 1.82 mV a code, linearity 4.04 mV, code 0 at 0.91 mV, margin +104.1 mV, and no "timestep too small" in any ramp. Codes 0 to 63 by 16: tt 1.66 mV a code, linearity 2.16 mV, code 0 at 0.83 mV, margin +72.1 mV (q/b_v10_tt). Cold 1.39 mV a code, 1.89 mV, 0.43 mV, margin +62.7 mV (q/b_v10_cold) | not drawn, held level at slow and linearity at fast just missed |

The committed circuit is still the one with `dlev` on `eb` (build/h5/cml_latch.orig.sch is the copy it was restored from), because no new variant passed every errlatch row at every corner, and none was run through oplimit, dcpath, offset or clock. Attempt 12 comes closest. It misses the held level at slow by 4.8 mV and the linearity at fast by 0.04 mV, and it is the only variant with Q1 and Q2 at Nx=2 whose fast bench ran every code. If it is taken further, it also needs oplimit at cold and fast (Q18 with `tq` following `dn`, see above), dcpath (`tq` has no DC path at code 0 other than Q23's base-emitter junction), offset and clock (the Nx=2 clock pair adds clock load).

## Figures

From benches/errlatch.sp (clock through `clk_rx` from 50 ohm, data from the summer's 150 ohm, `dlev` from `idac`, output into `err_retime`), codes 0 to 63 in steps of 8, committed circuit:

| figure | tt | slow | cold | fast |
|---|---|---|---|---|
| threshold at code 0 (mV) | 1.38 | 0.65 | 1.24 | 1.30 |
| slope (mV per code) | 1.12 | 0.92 | 0.92 | 1.30 |
| largest deviation from the line (mV) | 2.95 | 1.51 | 2.13 | 3.77 |
| non-monotonic steps | 0 | 0 | 0 | 0 |
| memory (mV) | 2.95 | 3.18 | 2.79 | 2.86 |
| smallest held one / zero (mV) | 184 / 181 | 137 / 132 | 162 / 159 | 207 / 203 |
| err_retime need (mV) | 111 | 139 | 99 | 97 |

Headroom in the same runs: Q3 keeps at least 0.37 V collector to emitter (cold; 0.53 V tt, 0.53 V slow, 0.59 V fast), Q18 at most 0.94 V Vce and 0.32 V forward base-collector (fast), and the `dlev` DAC output stays between 0.49 V (cold, full code) and 0.99 V (fast, code 0).

The threshold bends up slightly with the code, because the edge takes a smaller share of a larger current. It is monotonic at every corner.

## Open

- Range. At 0.92 to 1.30 mV per code the threshold reaches 58 to 82 mV at code 63, so the planned 120 mV at code 48 is out of reach. The delay of attempt 5 brings the slope to 1.33 to 1.66 mV per code once the fault at fast is found. With `dlev` on `eb` the rest needs about 0.15 to 0.2 V more headroom between the summer output, the clock high level and the latch loads. With `dlev` into `qp` (attempts 8 to 12) the static threshold reaches 161 to 173 mV at code 63 in the present headroom, but the decided threshold reaches 2.5 mV a code only when `dlev` stays on `qp` into the hold, which so far either bends the threshold past the linearity row or lowers a near one at slow below what err_retime needs.
- Held level at slow. A decision 5 mV from the threshold holds 132 mV at the end of the hold phase at slow, against the 139 mV at which err_retime's slave steers 95% of its tail. Q1 and Q2 at Nx=2 (attempt 6) give a margin of +9.3 mV, once their fault at fast is found. With the threshold pair of attempt 12 the margin is -4.8 mV.
- Cold headroom of the tail. With the clock parked high, Q3's collector (`lc`) sits at 0.49 V and its base at 0.97 V at cold, 0.47 V forward base-collector, over the 0.4 V rule (build/dac/idac_op.sp). The clock high level from `clk_rx` (VCC - 1.0 V + 0.1 V) is too low for the cold Vbe. Its collector-emitter voltage at the clock crossing is still 0.37 V. Attempt 6 lifts `lc` by about 30 mV.
