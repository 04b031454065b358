# Bias: the vterm pull-down sat in saturation

The `vterm` buffer sinks through QP (a unit tail on `vbn`) under a cascode QPC. QPC's base was on `casc`, two low-density diodes above ground (1.19 to 1.48 V), so `pull_casc` sat about 0.55 V above ground and QP's collector was below its base. At the operating point QP was forward 0.37 to 0.48 V base to collector with 0.31 V of Vce at slow. The target sink QTS, whose base sat two diodes up on `target_ref`, was forward 0.27 to 0.33 V.

One more diode under `casc` does not fit at cold: three diodes at low density need about 2.4 V, which is more than vcc (2.375 V), so the string starves and QPC's base rises toward vcc, 0.7 V above `vterm`.

## Fix

- QPC's base now sits on `ota_mirror`, one pmos Vsg below vcc (1.7 to 2.0 V). It stays a little above `vterm` at every corner, so `pull_casc` is one Vbe under it and QP keeps its collector near its base or above.
- The target sink is now the npn copy Q2T of Q2 (base on `base_ref`), under the same cascode QTC. Its collector sits one Vbe under `casc` and its base on `base_ref`, which is about the same level.

## Results

Operating point with the bench loads (`benches/bias.sp`), base to collector forward and Vce:

| corner | QP fwd V | QP Vce V | QPC fwd V | Q2T fwd V |
|---|---|---|---|---|
| tt | -0.08 | 0.92 | 0.16 | 0.11 |
| slow | -0.06 | 0.85 | 0.15 | 0.15 |
| cold | 0.16 | 0.73 | 0.13 | 0.11 |
| fast | -0.18 | 1.05 | 0.19 | 0.09 |

Over the whole cell, at the operating point and over 15 to 60 ns of the power-up transient at tt, slow, cold and fast, no npn13G2 outside the diodes is more than 0.27 V forward (QT at cold), the largest Vce is 1.53 V (Q1 at cold, QF 1.52 V at fast), and no sg13_lv device sees more than 1.12 V between any two terminals (MA at slow and fast).

Shown by hand decks in `build/bias/hand` (`headroom.py` on the operating point, `body_trhead.sp` for the transient) on the netlist from `make build/xschem/bias.spice`.
