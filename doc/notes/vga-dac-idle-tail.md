# vga_dac: the idle input pair's tail put 1.32 V on sg13_lv devices

With att at 1 the pad pair of the VGA is idle. Its tail `tpad` carried only the 2 uA bleed of M18, so it followed the higher pad less a small-current Vbe. At fast with 1000 mVppd the pads reach vterm + 0.25 V, about 2.07 V, and `tpad` reached 1.322 V. That voltage stood across drain and source of M18 and across drain and bulk of the off switch M16, over the 1.32 V that sg13_lv allows. `ttap` does the same with att at 0, 10 dB lower.

Two ways out did not fit:

- A stronger bleed lowers `tpad` by only about 55 mV a decade of current, and the bleed flows through the idle pair, which then passes the pad signal. At 20 uA the idle pair's transconductance from the pads would be about a fifth of the active tap pair's, which shrinks the att step by about 1.5 dB.
- An npn cascode between `tpad` and the switches has no room. At cold with 200 mVppd the active tail sits at 0.67 V, and a cascode base high enough to leave the switch and the mirror in saturation would put the cascode about 0.4 V forward.

We replaced the mirror and its two switches (M15 to M17) by one npn13G2 tail for each pair (Q1 on `tpad`, Q2 on `ttap`). Each is an Nx=1 device with the 1 by 0.5 um rppd of the standing sinks Q11 and Q12 in vga, on `vbn`, so each gives the same 0.5 mA. Two inverters supplied from `vbn` drive the tail bases, one from att for the pad tail (M41, M42) and one from attb for the tap tail (M43, M44). The active tail gets `vbn` on its base and the idle one is pulled to vss. The bleeds M18 and M19 stay, each under an npn13G2 cascode (Q3, Q4) with its base on `vbn`, which holds their drains near 0.25 V. No sg13_lv device touches `tpad` or `ttap` now, and the highest voltage on the base drivers is `vbn`, under 1.0 V. vga_dac has a new port `vbn`, and the `xdac` line in `spice/rx_afe.spice` passes it.

The active tail needs only the 0.1 V of its emitter resistor, so its Vce stays above 0.57 V at cold. Its base is `vbn`, at most 0.31 V above its collector (cold), so it stays inside the forward limit. The idle tail at fast sees 1.33 V from collector to emitter, under 1.6 V.

| corner | idle `tpad`, 1000 mVppd (V) | largest sg13_lv voltage (V) | largest npn13G2 forward Vbc (V) | largest npn13G2 Vce (V) | smallest active tail Vce (V) |
|---|---|---|---|---|---|
| tt | 1.258 | 1.203 | 0.340 | 1.413 | 0.74 |
| slow | 1.239 | 1.144 | 0.294 | 1.308 | 0.69 |
| cold | 1.085 | 1.144 | 0.386 | 1.516 | 0.58 |
| fast | 1.334 | 1.263 | 0.352 | 1.441 | 0.83 |

The largest sg13_lv voltage is now the supply itself, across the code inverters. The largest forward Vbc is the VGA's pad pair (Q1, Q2 in vga) at the top of a 1000 mVppd swing, with the base on the pad and the collector on the diode node. It is under the 0.4 V limit but close at cold. Doubling the predistortion diodes (Q5, Q6 at Nx=2) raised the diode nodes and brought it from 0.390 to 0.353 V at cold (counted after the first 0.3 ns in both runs), but it also cost 2.5 dB of gain at every code at tt (gain_max_db from 6.47 to 4.02 dB), so we kept Nx=1. The largest Vce, 1.52 V at cold, is the quad device Q8 at code 63 on the first edge of the square.

Gain and AM-to-PM barely moved. At tt, vga_gain gives a range of 17.13 dB before and after, and the att step went from 9.46 to 9.50 dB. The ampm spread at tt went from 2.26 to 2.45 ps.

Shown by a headroom deck on bias, rx_term, vga, vga_dac and the CTLE (build/vga/hr/headroom.sp, a 1 GHz square at 200 and 1000 mVppd, codes 0 and 63, both att settings, every terminal of every vga and vga_dac device over the whole transient, operating point included), run as `signoff sim build/vga/try.toml vga_headroom --corner C` at the four corners, with `signoff sim build/vga/try.toml vga_gain --corner tt` and `ampm --corner tt` before and after the change.
