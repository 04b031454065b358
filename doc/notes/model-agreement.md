# Model against the transistors at the summer output

`model_agreement` takes the model's eye height at the summer output for the lane's own bits, codes and clock phase (`python3 -m model.lane agree`: the pulse's cursors summed over the sent PRBS7 bits, h1 taken off on the previous bit, lowest one less highest zero) and compares it with the transistors' eye height from the same run. Neither attempt below met the 20% row except at fast.

## Attempt 1: codes at att 0

The first trained lanes (commit b2ad1da and f34e5c0) ran the long channel at 800 mVppd on the pads' input pair (`att` 0, VGA codes 11 to 17), because `rx_ctrl` changed `att` only when the fine code railed. Every corner carried its bits without an error, but the model was 217% (slow), 375% (tt) and 511% (cold) from the transistors. A least-squares fit of ten cursors to the transistors' summer samples at tt left 18 to 22 mV rms unexplained, and the residual followed s(n) s(n-1) s(n-2) by -8 to -11 mV, the mark of a compressing stage. The pads swing 150 mV a side at 800 mVppd, twice the 75 mV that the active input pair is designed to take, so the large swing belonged on the -10 dB taps.

Fix: `rx_ctrl` now goes to `att` 1 when the fine code at `att` 0 would step below `att_floor` (12), jumping to the equal-gain code 53. The `dlev` target default went from 63 to 48, so that the long channel at 800 mVppd needs a gain that the taps can give (the taps reach the gain of about code 14 at `att` 0).

## Attempt 2: codes at att 1

With that change every corner trains to `att` 1 (VGA codes 37 to 48) and carries its bits without an error (lanes on commit ccc68ce). The model now agrees within 19.0% at fast, but is 56% from the transistors at slow, 283% at tt and 468% at cold. The s(n) s(n-1) s(n-2) term is gone (under 2.5 mV), so the compression was the input pair's. What is left is time-dependent:

| corner | residual rms, first quarter of the window | later quarters | transistors' eye | model's eye |
|---|---|---|---|---|
| tt | 19.5 / 23.7 mV (even / odd) | 6.5 to 11.5 mV | 35.4 mV | 135.5 mV |
| cold | 22.4 / 23.7 mV | 9.6 to 15.4 mV | 20.5 mV | 116.5 mV |
| fast | 5.0 / 5.5 mV | 4.9 to 5.5 mV | 110.9 mV | 132.0 mV |

The compare window starts 2 ns after the reset release, about 10 ns after the supplies rise. At tt and cold the summer output is still settling through the first quarter of it, and its lowest one and highest zero come from there. The fitted cursors are close to the model's pulse: a precursor of 9.5 against 8.1 mV and a main cursor of 79 against 90 mV at tt, 67 against 86 mV at cold, 91 against 96 mV at fast. The lane carries its bits regardless, because the latches see the eye at each instant and not the worst over the whole window.

One lead, read from the CI run of commit 66155c8 at tt: `vterm` (and the pads' common mode with it) averages 1.7150 V from 8 to 10 ns, 1.7026 V from 10 to 14 ns and 1.7000 V from 14 ns on, so the front end's operating point is still moving as the window opens at 10.06 ns. The summer outputs' common mode moves by about 1 mV over the same time.

Reading the same waveforms again with the eye measured from later starts (measure/lane.py's `summer_eye` on the CI run's tables, nothing rerun) shows the settling directly. The eye window of the bench opens 2 ns after the reset release:

| corner | from 2 ns after release | from 6 ns | from 10 ns | model |
|---|---|---|---|---|
| tt | 35.4 mV | 82.6 mV | 113.9 mV | 135.5 mV |
| slow | 70.5 mV | 84.5 mV | 92.8 mV | 110.0 mV |
| cold | 20.5 mV | 37.5 mV | 86.0 mV | 116.5 mV |
| fast | 110.9 mV | 112.1 mV | 112.1 mV | 132.0 mV |

From 10 ns after the release the model is 16% to 26% above the transistors. A later window also holds fewer bits, and so fewer of the worst patterns, which flatters the transistors a little. The bench's window is not changed here, because the summer-eye rows use it too.

The next attempt belongs with the corners, where the lane's start and run time are taken up: find what settles (the bias and DAC currents after the release, or the thermal nodes of the npn13G2 after the power-up) and either let it settle before the window or measure the eye where it has.

    signoff sim signoff/lane.toml lane --corner tt --out build/lane3-tt

## Attempt 3: a settled lane, one sampling instant, the same bits

The residual of attempt 2 was the CTLE's boost banks switching in 17 ns late after power-up (design review, finding T1). With keepers on the bank plates the CTLE settles within 5.4 to 8.5 ns of power-up (note "CTLE boost banks took 37 ns to switch on after power-up"). The lane bench now also opens its eye window where each summer's 4 ns cursor fit stays within 2% of its twin one PRBS7 period later, samples the transistors at the clock crossing plus the characterised latch aperture (where the model samples), and gives the model the same 413 sent bits. The codes come from training on the error latch's clocked threshold.

In the CI run of commit ef90768 the window opened at 10.7 ns at every corner (the first window already passed), with 206 decisions a summer:

| corner | transistors' eye | model's eye | difference |
|---|---|---|---|
| tt | 61.6 mV | 67.9 mV | 10.2% |
| slow | 53.5 mV | 59.7 mV | 11.6% |
| cold | 58.4 mV | 66.5 mV | 13.9% |
| fast | 57.3 mV | 66.7 mV | 16.4% |

`model_agreement` is met at every corner, and the row has left the pending list. The model stays above the transistors by 6 to 9 mV at every corner. Where that difference comes from was not analysed.

On the codes trained once the error bits were paired with `data[6]` and `data[7]` (lanes of commit 22ccf2c) the model is 18.45, 13.30, 14.16 and 20.25% above the transistors at tt, slow, cold and fast, so the row is missed at fast and pending again. The model's main cursor is 7.4 to 9.6% above the transistors' h0 at every corner, on those codes and on the ones trained before, so most of the difference is gain. Where it comes from was not traced.
