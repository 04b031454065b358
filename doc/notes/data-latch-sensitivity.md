# Data latch sensitivity in the bit stream

The model's characterisation now measures what the even data latch in `rx_dfe` needs to resolve a bit within its half period, with the lane's bench clock and a bit stream at the lane's rate (the sensitivity deck in `model/characterise.tcl`, described in note "The model's characterisation"). The searched bit sits between sure bits of the other sign, the latch's previous decision and the odd bit that arrives during its hold. A bit counts as resolved when the latch holds at least half of a sure decision's level at the end of the hold.

| figure (mV at the summer output) | tt | slow |
|---|---|---|
| threshold for a one after a zero | 13.93 | 20.77 |
| threshold for a zero after a one | 9.63 | 4.72 |
| half the band between them | 2.15 | 8.03 |
| static threshold at trim 0 (the trim table) | 1.09 | 1.00 |

Two things stand out:

- **Slow regeneration at slow.** At slow a one of 14 mV after a zero ends its hold at about -28 mV, unresolved and on the wrong side, while a sure one holds 150 to 160 mV. The band of 16 mV costs the slow eye 16 mV of height in the model, against 4.3 mV at tt. Much of it very probably comes from the thermal offset described under the cause below. The latch has 62.5 ps to track from the opposite sure level and 62.5 ps to regenerate, and the next bit of the other sign arrives during the hold.
- **Offset in the stream.** At both corners the band's centre sits 10.7 to 11.8 mV above the static threshold. `rx_ctrl` trims the latch on clocked decisions with the CTLE muted. Whether that trim also cancels the shift in a bit stream has not been simulated.

Neither is fixed here. The model's eye takes the half band and half a trim step off either side of zero, so its eye at slow (18.2 mV at 1e-12 on the long channel) is 17 mV lower than it would be without the latch. The runs:

    signoff sim signoff/lane.toml model --corner tt --out build/h3/model-tt2
    signoff sim signoff/lane.toml model --corner slow --out build/h3/model-slow

The slow bench stopped at an earlier version of the sensitivity deck, whose search steered by the sign of the held output and did not bracket the resolved threshold. Its characterisation was finished by hand with the present deck (build/h3/dev-slow/sens.tcl and finish.tcl, the latter for the AM-to-PM deck and the delay and info tables), and `python3 -m model.run` was run on the finished folder.

## Cause of the asymmetry

The one/zero asymmetry comes from self-heating in the latch's track and hold units, frozen at the operating point. Both this deck and the marginal case of `dfe_timing` start from an operating point in which the input is a sure zero, so the even latch holds a zero there for all past time. The units on the zero side of the track pair (Q13, Q37) and of the hold pair (Q15, Q35) dissipate and the units on the other side do not. In the operating point of `dfe_timing` at slow on the split cell they are 2.6 K (track) and 3.0 K (hold) hotter than their partners. The thermal time constant of an Nx=1 npn13G2 is 4.9 ns (`cth` 0.43 pJ/K, `rth` 11.3 kK/W), so over a run of 1.84 ns the difference only falls from 2.6 to 2.3 K and from 3.0 to 2.6 K. The hot side has the lower Vbe, so the latch keeps an offset towards zero through the whole run. A run of six bits of one sign moves the difference by less than 0.1 K.

We ran the marginal pattern of `dfe_timing` at slow on the split cell with fixed levels (one -27.9 mV and zero +27.9 mV at the source, h1 at code 31) three ways:

| run | summer at the edge, one / zero (mV) | latch at the edge, one / zero (mV) | latch at 50 mV after the edge, one / zero (ps) |
|---|---|---|---|
| as the bench runs it (d1) | 23.4 / -29.3 | -8.7 / -3.2 | 35.0 / 14.0 |
| `selft=0` on every dfe_core device, diagnosis only (d2) | 24.7 / -28.2 | -3.2 / 1.4 | 21.5 / 18.5 |
| self-heating on, the thermal nodes of each pair started at the pair's mean (d3) | 24.6 / -28.1 | -3.5 / 1.7 | 21.5 / 18.0 |

With the thermal nodes started as a balanced bit stream would leave them, the one and the zero resolve alike and the result equals the run without self-heating. The offset is about 5 mV at the latch output at the deciding edge, towards zero for both bits. The operating point's temperatures also give the summer's main pair 2.4 K and the h1 pair 1.6 K of difference, which is one reason the searched inputs differ (-16.4 mV for the one against +28.4 mV for the zero at slow).

The lane's traffic does not produce this offset. It carries PRBS7, whose longest run is seven bits, and `rx_ctrl` trims with the CTLE muted, where the decisions are balanced. The offset of the benches stands for an infinitely long run of zeros. The sensitivity deck starts with its sure bits at zero too, so the same offset very probably sets the shift of the band's centre (10.7 to 11.8 mV) and much of the band's width at slow. That deck has not been rerun with balanced thermal nodes.

The runs are in build/latch/diag: d1.sp, d2.sp and d3.sp, with their logs and raw files, and op.sp for the operating-point temperatures of every device. The `.ic` line of d3.sp holds each pair's thermal nodes at the pair's mean during the operating point and releases them at t=0.

## Applied to dfe_timing

`dfe_timing` starts every switching pair of `dfe_core` at its pair's mean temperature from commit 569ff7a (note "dfe_timing: the marginal bit", section on the balanced thermal start). Its marginal one and zero now resolve alike at every corner. The model's sensitivity deck still starts from sure zeros and has not been changed, because its figures feed the model's eye, the training and the lane's clock phase, and that change needs the lane rerun at every corner.
