# Bias: vbn, vgn and vterm took 30 to 60 ns to settle

After a supply ramp the first bias cell needed 23 to 39 ns for `vbn` and 27 to 39 ns for `vterm`, and `vgn` was still near 0.3 V of its 0.47 to 0.54 V after 60 ns. Any powered-up start of the lane waited for it.

## Cause

- The reference core's `mirror` node carried 65 units of 4 um by 1 um pmos gate: MD, MA and MC, but also MV (50 units for the 0.5 mA replica), MT and MG. The core drives that node from its own 50 uA, and the ramp leaves `mirror` 0.1 to 0.2 V above its level, so it crept down for tens of nanoseconds and everything else waited for it.
- `vgn` was the gate of a 2 um2 nmos diode fed with 20 uA, and it drives about 1900 um2 of sg13_lv gate in the lane (vga_dac, idac, c2c).
- Even with an ideal copy of `mirror`, the replica loop needed 3 to 4 ns at slow to slew `replica_top` from 0.3 V to 1.7 V into 1 pF.

## Fix

- Only MD, MA and MC stay on `mirror`. The core legs are copied in npn13G2 on `base_ref` and `ctat_drive`, at the same current density as Q2 and Q4: ten times (Q2V0-Q2V7, Q4V) to sink 0.5 mA from a new pmos bus `bus_v`, and once (Q2T, Q4T) to set the `vterm` target current in RT. `bus_v` has its own diode MDV carrying the whole 0.5 mA, and it carries MV and MG.
- The copies' base currents would take about 6% of Q1's current at slow and move the PTAT leg by 2%. DA, the level diode above Q1, is now a follower from `leg_a` with its collector on `casc`, and Q1's collector takes `leg_a`, so MA's current goes into Q1 whole and DA supplies every base on `base_ref`.
- `vgn` is driven by an npn13G2 follower QG (Nx=4, collector on `vdd`) with a 400 uA pull-down diode MNP. The reference is MN (m=10) fed with 100 uA through a level diode QGL (Nx=1), so QG and QGL run at the same density and `vgn` equals MN's gate. RG keeps MG under 1.32 V at fast.
- CX (1 pF, the replica loop's dominant pole) is split: 0.7 pF to vss and 0.3 pF (CXV) to vcc. The ramp then lifts `replica_top` close to its level, and the loop's small-signal behaviour is unchanged.

## Start-up

With DA as a follower the cell had a second state. With a 10 ns ramp at fast, or a 300 ns ramp once QS was moved to `leg_a`, Q1 saturated with `leg_a` near 0 V and `base_ref` held at 0.85 V, DA off, and the cell sat there for 100 to 200 ns or more. A bleed on `base_ref` (QBD with 51 kohm of RBD, a few uA supplied by DA in normal operation) pulls `base_ref` down whenever DA stops, so Q1 leaves saturation and the core restarts. With it, ramps of 1, 3, 10, 300 and 1000 ns end at the operating point at every corner tried, QS is back on `base_ref` as before, and the transient gives no NaN. The operating point that the bench uses for the pad common mode prints "temperature limiting function received NaN" once during its Newton iterations and then converges. The first cell does the same, and the reference core alone reproduces it.

## What did not work

- An nmos source follower for `vgn` from a 20 uA reference: the 20 uA slewed its 40 um2 gate at about 30 mV/ns, and `vgn` needed 14 ns at slow.
- An npn follower with only 20 uA of reference: its base current took 4 to 8% of the reference at slow.
- Capacitors from `mirror` and `bus_v` to vss, to start the buses low: the diodes then approach from below with the same slow tail.
- Feeding `bus_v` from a pmos copy on `mirror` (m=5) through a 1:10 npn mirror: the extra gate slowed the core, and `vgn` needed more than 12 ns at slow.
- Copies fed at five times instead of ten, with MDV at half the current: `vgn` needed 13 ns at slow.

## Results

`benches/bias.sp`: both supplies ramp from 0 V in 1 ns, the loads are every npn13G2 tail on `vbn` and every sg13_lv mirror device on `vgn`, and `vterm` carries `rx_term` with the pads AC-coupled to a quiet 50 ohm driver. Settling is the time after the ramp until the node stays within 1% of its value at 60 ns.

| corner | vbn ns | vgn ns | vterm ns | vbn V | vgn V | vcc - vterm V | vcc mA | vdd mA |
|---|---|---|---|---|---|---|---|---|
| tt | 5.0 | 6.7 | 5.7 | 0.943 | 0.500 | 0.799 | 2.41 | 0.40 |
| slow | 5.9 | 8.5 | 6.4 | 0.877 | 0.532 | 0.803 | 2.25 | 0.35 |
| cold | 7.1 | 8.2 | 8.0 | 0.977 | 0.542 | 0.802 | 2.19 | 0.36 |
| fast | 4.0 | 5.5 | 4.6 | 0.974 | 0.465 | 0.794 | 2.66 | 0.45 |

On the same bench the first cell gives 23 to 39 ns for `vbn` and 27 to 39 ns for `vterm`, and `vgn` is still at 0.29 to 0.35 V after 60 ns, at 1.73 to 2.08 mA. The loads on `vgn` come to about 1360 um2 of gate, less than the 1900 um2 of the first lane, because vga_dac and idac changed during this round. They were taken from the cell netlists as they stood, so the bench has to follow when those cells change.

Against the first cell's operating point, `vbn` moves by less than 0.4 mV at every corner and the reference current in MD by 0.2% (43.8 to 54.7 uA over the corners). `vgn` is 0.7 to 3.1 mV lower (3.1 mV at slow), mostly from QG's base current. RT was lengthened from 31.4 to 31.65 um to bring the `vterm` drop back to 0.80 V, so it spans 0.794 to 0.803 V against 0.792 to 0.802 V before. `vga_gain` at tt gives 17.12 dB of range with no non-monotonic step (17.13 dB with the first cell).

The cell draws about 0.5 mA more from vcc (MDV's 0.5 mA and MG's 100 uA, less MT's 50 uA) and 0.35 to 0.45 mA from vdd for the `vgn` follower, against a budget of 1.5 mA that the first cell already missed at 1.73 to 2.08 mA.

Shown by `signoff sim build/bias/try.toml bias --corner C --out build/bias/bias-C` at tt, slow, cold and fast, with the `bias` bench added to a copy of `signoff/lane.toml`, and by `signoff sim build/bias/try.toml vga_gain --corner tt --out build/bias/vga-tt`. The ramp and start-up checks are hand decks in `build/bias/hand`.
