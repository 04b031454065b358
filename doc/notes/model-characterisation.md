# The model's characterisation

The statistical model takes every block from short ngspice decks at the corner (`model/characterise.tcl`, proc `characterise`), which the model, logic and lane benches all call. The decks write plain tables into one folder, and `model/characterisation.py` reads them. Some decks measure a simpler thing than the lane does, and the model inherits the difference.

| deck | what it gives the model |
|---|---|
| frontend | pads to summer input, every VGA code at both `att` settings and every CTLE code (`.ac`) |
| dfe_thresholds, dfe_h1 | DFE input admittance, summer gain, static trim thresholds, h1 steps |
| clock, aperture | clock path delay and the data latch's effective sampling instant |
| clocked | the error latch's `dlev` threshold decided on the clock (`clocked_dlev.txt`) |
| sensitivity | the data latch's sensitivity (`latch.txt`, with the residual offset from the trim table) |
| ampm | AM-to-PM from eight front-end transients |

## Front end and DFE apart

ngspice finds no operating point for the front end and `rx_dfe` in one deck, as the headroom benches found for the lane's parts. The front end is therefore measured open at the 30 fF wire to the DFE (`.ac`, every VGA code in both `att` settings at CTLE code 4, every CTLE code at VGA code 32), and the DFE's input admittance separately with the even latches tracking. `model/measure_char.py` joins them as a source and its load, which is exact for small signals. The summer's compression at large swing is not in it (R8 keeps the summer under 30% steering).

## The dlev threshold on the clock

The AGC target and the model's error latches take the threshold that the error latch decides on the clock, not the one it shows while held in track. The deck drives the even error latch the way benches/errlatch.sp does: the clock through `clk_rx` from 50 ohm, the data from the summer's 150 ohm and 30 fF, `dlev` from `idac`, and the output into `err_retime`. The latch is driven through its ports only, so the deck follows whatever `cml_latch` netlist the corner uses. Every searched decision follows a sure one (150 mV either way), and each code is searched once after sure zeros and once after sure ones. The table holds the mean, as the errlatch bench does.

A ramp through the threshold would need about 40 decisions for 1 mV at full code, and one decision costs about 1.4 CPU s. The level is therefore searched inside one transient instead. Late in each hold a capacitor on the level is stepped against the held decision, by a step that shrinks by 0.6 from one decision to the next, so ten decisions close on the threshold. The first step reaches from -15 mV to 4 mV a code beyond code 0 with a fifth to spare, which covers a latch up to about 4 mV a code with a resolution of 0.7 mV at full code. The threshold is the mean of the highest level decided zero and the lowest decided one, read by measure/errlatch.py's `hold_samples` and `code_threshold`. A search that does not bracket its threshold, or a latch whose decisions fall as the level rises, stops the characterisation.

We measure codes 0, 16, 32, 48 and 63 and interpolate linearly between them. The line is not straight enough for fewer codes. At tt the committed latch deviates from its straight fit by 2.6 mV, and codes 0, 32 and 63 alone would place code 16 2.2 mV too high. A latch with a threshold pair of its own (a version of `cml_latch` that was in the tree during one tt run, searched to 3 mV a code) reached 3.24 mV a code with 8.4 mV of deviation. The tt and slow columns are from build/h3/model-tt2 and build/h3/model-slow, the last from build/h3/model-tt (commands under Model figures).

| code | tt (mV, after zeros / after ones / mean) | slow (mV, mean) | tt, threshold-pair latch (mV, mean) |
|---|---|---|---|
| 0 | 3.07 / -0.93 / 1.07 | 0.17 | 1.03 |
| 16 | 16.19 / 12.22 / 14.20 | 14.43 | 48.74 |
| 32 | 33.83 / 29.83 / 31.83 | 29.48 | 94.09 |
| 48 | 52.66 / 49.17 / 50.92 | 45.88 | 144.88 |
| 63 | 72.16 / 67.72 / 69.94 | 61.61 | 208.88 |
| slope of the straight fit (mV per code) | 1.10 | 0.98 | 3.24 |
| CPU s of the deck | 153 | 239 | 211 |

The committed latch's slope is close to the errlatch bench's fits (1.12 mV a code at tt, 0.92 at slow). At tt the searches close to within 1.1 mV (the lowest one less the highest zero at code 63), and at code 0 a few decisions overlap by up to 0.1 mV, because the threshold drifts by that much over a search. At slow a decision near the threshold is still regenerating when the capacitor is stepped, so the searches at codes 0 and 16 close only to 3.9 and 2.7 mV. Their mean is then good to about 2 mV. The CPU time of the deck depends on the machine's load. Every figure here was measured with other simulations running beside it.

The static `dlev` ramps of the DFE deck are gone with this. At tt they gave 1.94 mV a code, so a target taken from them sat about 1.7 times higher than the level the error latch holds, and a steeper latch would take their threshold at code 63 past the ramps' 200 mV.

## The latch in the statistical eye

The statistical eye takes off what the data latch itself needs, measured at the corner:

- **Sensitivity.** The even data latch in `rx_dfe` on the lane's bench clock is fed a bit stream at the lane's rate, with 15 ps edges centred between the decisions. Each searched bit lasts two bits (the odd one before and the even one decided) and sits between sure bits of the other sign: the latch's own previous decision, which it remembers, and the odd bit that arrives during the hold. The level is searched as for `dlev`, ten decisions after a zero and ten after a one. After a zero a one counts only if the latch holds at least half of a sure decision's level at the end of its hold (the deck steers its search by 75 mV, the reader by half the sure level), and after a one a zero likewise. The sensitivity is half the band between the two thresholds, the distance an input must clear from the band's centre.
- **Residual offset after trim.** Half the data latch's trim step, from the slope of the trim table.

`model/stateye.py` takes their sum off either side of zero. The eye height is 2 (sensitivity + offset) smaller, and the width is read where the ones' distribution stays above the sum at the BER.

| figure | tt | slow |
|---|---|---|
| threshold after a zero / after a one (mV at the summer output) | 13.93 / 9.63 | 20.77 / 4.72 |
| sensitivity (mV) | 2.15 | 8.03 |
| band centre above the static threshold at trim 0 (mV) | 10.68 | 11.75 |
| trim step / residual offset (mV) | 0.84 / 0.42 | 0.96 / 0.48 |
| CPU s of the deck | 93 | 139 |

The band's centre is not where the static table puts the latch's threshold: it sits 10.7 to 11.8 mV higher in the stream at both corners. `rx_ctrl` trims on clocked decisions with the CTLE muted, so a shift that is also there at a steady input is trimmed out on silicon. The model's own trims are taken from the static table, and the eye here assumes the trim removes the shift. If it stays in the stream after trim, it costs the eye another 21 to 24 mV. A deck that trims on clocked decisions at a steady input, as `rx_ctrl` does, would settle this. The slow corner's band is wide because a one after a zero is still regenerating at the end of the hold (note "Data latch sensitivity in the bit stream").

## Codes by rx_ctrl's rules

The model takes every default it needs from `rtl/rx_ctrl_pkg.sv` (`model/defaults.py`): the `dlev` target, the start codes, `ATT_FLOOR` and both jump codes. Its AGC walks the VGA loop of `rx_ctrl` from `VGA_START` at `ATT_START`, stepping the fine code toward the main cursor's target. At `att` 0 a step down from `ATT_FLOOR` or below goes to `att` 1 at `JUMP_TO_ATT1`, and at `att` 1 a step up from code 63 goes to `att` 0 at `JUMP_TO_ATT0`. Where the walk dithers, the code nearest the target is taken.

A case beyond what was characterised is reported and not computed. This covers a VGA code off the grid, a swing outside the AM-to-PM cases (200 to 1000 mVppd), and a gain that rails (high at `att` 0 code 63, low at `att` 1 code 0). A railed CTLE code gets no eye and is left out of the pick. A channel with every code railed is printed on stderr as beyond the range and gets no figures, and `cases_beyond_range` counts such cases.

## Other simplifications

- **h1** is the settled step of the tap, with the other phase's latch tracking a 0.35 V summer input, less the step at code 0. Its settling within the UI is the DFE loop's and is covered by `dfe_timing`.
- **AM-to-PM** comes from eight transients of the front end (200 and 1000 mVppd, VGA codes 0 and 63, both `att` settings) into a resistor and capacitor fitted to the DFE's input. It gives 1.0 ps at tt, against 2.48 ps from the full grid of the `ampm` bench (five swings, five codes, both `att` settings). The model's eye width moves by about 0.016 UI a picosecond of deterministic jitter, so the model's width at tt would be about 0.02 UI narrower with the full grid.
- **Sampling instant.** The clock path is measured from the bench clock source to the ckp-ckn crossing at the latches with the DFE and demux loads. The latch aperture (the effective sampling instant, -3.3 ps at tt) is measured on `rx_dfe` alone, without the demux loads.
- **Hold latches.** A latch in hold with balanced inputs made the operating point fail, so those latches are given trim code 24 (then 31, then -32) while the others are measured.

## Model figures

From the model bench on the committed circuits, 800 mVppd, at `DLEV_TARGET` 48, with 2 mV rms noise at the summer input, 0.5 ps rms jitter and the measured AM-to-PM. The tt column is `signoff sim signoff/lane.toml model --corner tt --out build/h3/model-tt2`. The slow column is `signoff sim signoff/lane.toml model --corner slow --out build/h3/model-slow`, whose characterisation stopped at an earlier version of the sensitivity deck and was finished by hand with the present one (build/h3/dev-slow), then run through `python3 -m model.run`.

| figure | tt | slow |
|---|---|---|
| long channel: eye width (UI) / height (mV) at 1e-12 | 0.531 / 39.9 | 0.347 / 18.2 |
| long channel: VGA / att / CTLE / h1 | 19 / 1 / 4 / 4 | 25 / 1 / 4 / 7 |
| short channel: eye width (UI) / height (mV) at 1e-12 | 0.754 / 62.8 | 0.614 / 41.6 |
| short channel: VGA / att / CTLE / h1 | 12 / 1 / 0 / 2 | 16 / 1 / 0 / 3 |
| AGC target at `DLEV_TARGET` (mV) | 49.9 | 45.7 |
| latch share taken off either side (mV) | 2.57 | 8.51 |
| CPU s of the whole characterisation | 710 | 887 |

The target is the clocked threshold, so both channels settle at `att` 1 and the short channel no longer works at `att` 0 code 8. Before this change the model gave the long channel 124.9 mV and 0.628 UI at tt, at a target of about 122 mV (`dlev` 63 on the static table). A tt run on the threshold-pair latch (build/h3/model-tt, same command, not the committed circuit) gave 0.626 UI and 147.4 mV on the long channel at `att` 0 code 18 and a 143.8 mV target.

## Decks side by side

The characterisation runs decks that need nothing from each other at the same time, one ngspice each: the clocked-threshold deck runs in a second tclsh (`tclsh model/characterise.tcl clocked ROOT FOLDER`) beside everything else, and the front-end sweep runs as three decks (the VGA codes at `att` 0, at `att` 1, and the CTLE codes), each starting from the reference codes. A model bench at tt with this (`signoff sim signoff/lane.toml model --corner tt --out build/lead/model-tt2`, commit after ef90768) printed the same figures and wrote byte-identical tables to those of the CI run of commit ef90768, and its characterisation took 6.7 minutes of wall time beside the CI's planted faults, against about 14 in that CI run.

Since commit 5d68b70 more of it runs side by side. The VGA sweep is four decks (codes 0 to 31 and 32 to 63 at each `att`), the clock deck runs beside the two DFE decks, and the aperture, sensitivity and am-to-pm decks run together once the clock delay and the DFE load are known. The deck texts did not change. A model bench at tt (`signoff sim signoff/lane.toml model --corner tt --out build/char-par`) wrote tables byte-identical to those of the lane bench run just before the change (build/split-tt, same revision otherwise), and its characterisation took about 3.3 minutes of wall time against about 7.5 there, with one to three other simulations running beside each. The first version renamed each background deck's status file with `mv`, which is not on the PATH of `test_missing_ngspice_fails`, so the wait for the status never ended and pytest hung in the clean-clone CI run of commit 193df5d. Commit f87dab2 writes the status with the shell's own `echo` and waits for a non-empty file, and the test passes again.
