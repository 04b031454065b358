# CTLE boost banks took 37 ns to switch on after power-up

Each boost bit of the CTLE is a pair of cap_cmim from the emitters to two plates, bridged by one sg13_lv switch whose gate is fed from the code line through a divider to 0.83 vdd. The plates had nothing but 20 kohm each (rppd 0.5/38 um) to vss. At power-up the emitters rise to about 1.1 V and lift the plates with them. A bit that the code switches on then has its gate near 1.0 V with its source and drain near 1 V, so it stays off until the plates bleed down through the 20 kohm, about 17 ns for bit 2 (0.86 pF a plate). The review found this in the transistor lane as h0 rising from about 50 mV to 80-87 mV only after 22 ns at CTLE code 4 (T1), while the lane releases rstn at 8.1 ns and opens its windows 2 ns later.

## Bench

`benches/ctle_settle.sp` drives the CTLE and its bias cell from the VGA stand-in of `ctle_boost` (150 ohm a side at VCC - 0.5 V, 20 fF) and loads it with the main pairs of both summers as drawn in `dfe_core` and 30 fF a side. The source is a 100 mV differential 8 GHz square with 15 ps edges, so the amplitude at the summer input moves with the boost (86 mV at code 0, 195 mV at code 4, 226 mV at code 7, tt).

| case | start | event |
|---|---|---|
| power-up at codes 4 and 7 | supplies, codes and the source common mode ramp from 0 V in 1 ns, as in `lane/lane.tcl` | t = 0 |
| code change 0 to 4, 4 to 0, 0 to 7, 7 to 0, 3 to 4 | operating point at the first code | code lines move in 100 ps at 1 ns |

`measure/ctle_settle.py` takes the amplitude of the 8 GHz fundamental in every 125 ps period. The settling time is the time from the event after which every period stays within 2% of the final amplitude. A code change starts settled, so its final amplitude is the mean of its last 2 ns, which must agree with the 2 ns before within 0.5%. A power-up is measured against the settled amplitude of the code change to the same code, so a tail still creeping at the end of its 40 ns window cannot pass for a final value. The bench prints `powerup_settle_ns` and `code_settle_ns` (the worst of their cases), each case's time and amplitude, `wait_ns = 16` (`rx_ctrl` waits SETTLE_CYCLES, 4 cycles of clk_250, after a code change) and `lv_max_v`, the largest voltage across any two terminals of the bank switches and keepers.

| row | figure | limit |
|---|---|---|
| ctle_settle_code | code_settle_ns | at most 16 ns |
| ctle_settle_powerup | powerup_settle_ns | at most 8 ns |

A corner costs 2 to 3 CPU minutes.

## Fault

The bench on the CTLE as it was (its netlist from before this change, `signoff sim build/h1/try_old.toml ctle_settle --corner tt --out build/h1/settle-old-tt`, remeasured with the final script into `build/h1/settle-old-tt/remeasured.txt`):

| tt, before | power-up code 4 | power-up code 7 | worst code change | lv_max_v |
|---|---|---|---|---|
| ns | 37.0 | 31.6 | 3.1 (3 to 4) | 1.184 V |

The code changes were already short, because a bit that is off keeps its plates at 0 V and switches on at once. The power-up is what failed.

## Fix

- **Keepers.** One sg13_lv nmos (1u/0.5u) from each plate to vss, as many as the bit's capacitors (m = 1, 2, 4), with its gate on the bit's gate node. A keeper conducts only when its bit is on, so it pulls the plates to vss as soon as the code rises, and an open bit still has only its 20 kohm and carries differential current only. A unit is about 2 kohm at 1 V of gate (tt), which gives 500 ohm a plate at bit 2 against 6 ohm of switch, so the common-mode current on a full edge stays small.
- **Gate divider halved**, 5k over 25k instead of 10k over 50k (the same 0.83 vdd). With the keepers alone the slow corner settled at 7.75 ns. Its `vbn` was up by 7.5 ns, but the gate nodes, pulled down by the falling plates through the switch capacitance, were recovering with about 3 ns (bit 2's gate at 0.82 V at 8 ns against 0.95 V), and the boost followed them. With the halved divider slow settles at 7.25 ns and every code change at 2.4 ns or less. The gate still follows the plates on an edge, since its time constant is about 1 ns.

Tried at cold by hand runs of the bench deck with edited netlists (`build/h1/diag`): halving the divider and doubling the keepers each left the cold power-up at 8.5 ns, since there the CTLE has no tail current until `vbn` rises.

## Results

`signoff sim signoff/lane.toml ctle_settle --corner C --out build/h1/settle-C`:

| corner | power-up code 4, ns | power-up code 7, ns | worst code change, ns | lv_max_v, V |
|---|---|---|---|---|
| tt | 6.25 | 6.38 | 1.75 | 1.075 |
| slow | 7.13 | 7.25 | 2.25 | 1.043 |
| cold | 8.25 | 8.50 | 2.38 | 0.985 |
| fast | 5.13 | 5.38 | 1.38 | 1.135 |

`ctle_settle_code` holds at every corner with more than 13 ns to spare. `ctle_settle_powerup` holds at tt, slow and fast and misses at cold by 0.5 ns. At cold the amplitude stays below 10% of its final value until 7.4 ns and then settles in 1.1 ns, following the bias cell's `vbn`. A hand run of the cold deck at code 7 with the nodes written out (`build/h1/diag/run_cold_diag.sp`) has bit 2's plates at 0.02 V and its gate at 0.88 V from 6 ns on, while `vbn` is at 0.70 V at 7 ns and comes within 1% of its final 0.98 V at about 8.2 ns. The banks no longer set the time, so the cold row waits for a faster start of the bias cell and is not fixed here.

The boost and the mute keep their figures (`signoff sim signoff/lane.toml ctle_boost --corner C --out build/h1/boost-C`, with the README's figures from before):

| corner | boost at 8 GHz, dB, before | after | non-monotonic steps | mute rejection, dB, before | after |
|---|---|---|---|---|---|
| tt | 1.7 to 10.5 | 1.77 to 10.48 | 0 | 51.9 | 51.88 |
| slow | 1.7 to 8.8 | 1.81 to 8.79 | 0 | 51.7 | 51.76 |
| cold | 1.7 to 10.2 | 1.83 to 10.16 | 0 | 50.4 | 50.37 |

Neither end of the range moves by more than 0.15 dB, and the smallest step is 0.21 dB at slow (code 6 to 7).

The headroom bench holds its rows, but the keepers take part of the margin that the bridged banks won (note "CTLE input pair saturated on large edges at high boost"). At att 0, VGA code 63, 1000 mVppd and CTLE code 7 an on bit's plates now have a path to vss, so a fast edge draws some common-mode current through them, and the input pair goes further forward. The worst case alone, rerun by hand with the CTLE netlist from before and after (`build/h1/hr`), gives:

| corner | base-collector forward, before | after | output differential peak, before | after |
|---|---|---|---|---|
| tt | 0.259 V | 0.320 V | 0.58 V | 0.65 V |
| cold | 0.280 V | 0.330 V | 0.56 V | 0.63 V |
| fast | 0.262 V | 0.351 V | 0.62 V | 0.70 V |

With the keepers' gates held at vss the same case gives 0.263 V at tt, so it is their conduction and not their capacitance. Keepers of 0.15u/0.13u gave 0.283 V at tt, and 1u/1u and 1u/2u about 0.305 V. The 0.15u/0.13u keepers let the slow power-up settle only at 9.75 ns (`build/h1/diag/run_slow_small.sp`), and the longer ones were not run for settling, so the drawn 1u/0.5u stays.

The whole headroom bench after the change (`signoff sim signoff/lane.toml ctle_headroom --corner C --out build/h1/headroom-C`):

| corner | base-collector forward, V | Vce, V | sg13_lv, V | output differential peak, V |
|---|---|---|---|---|
| tt | 0.320 | 1.446 | 1.200 | 0.650 |
| cold | 0.330 | 1.457 | 1.140 | 0.633 |
| fast | 0.351 | 1.520 | 1.260 | 0.705 |

The sg13_lv figure is still vdd itself. The summer input pair in the bench's load, which has no row, goes from 0.428 to 0.444 V forward at tt and from 0.449 to 0.463 V at fast in the same worst case, because the larger edge reaches it.

`signoff sim signoff/lane.toml dcpath --corner tt --out build/h1/dcpath-tt` gives 0 failures in 20 runs.

## Behind the real front end

The bench's stand-in source ramps straight to its common mode. Hand runs at tt put the CTLE behind `rx_term`, the VGA (code 42, att 1) and the bias cell instead, with the pads AC-coupled to a 50 ohm driver whose level ramps to the pad common mode, a 200 mVppd 8 GHz square and CTLE code 4 (`build/h1/vga/pu_new.sp` and `pu_old.sp`, the latter with the netlist from before). There the VGA output common mode overshoots to 2.29 V at 4 ns, before its tails are biased, and lifts the plates further than the bench does.

The amplitude at the summer input, against its final value after the change:

| tt, real front end | 8.1 ns | 20 ns | 30 ns | 40 ns | within 2% from |
|---|---|---|---|---|---|
| before | 57% low | 17% low | 4.5% low | 2.0% low | 40 ns |
| after | 0.1% low | 0.4% high | 0.1% high | 0.0% | 7.1 ns |

## Left open

- `ctle_settle_powerup` at cold (8.5 ns against 8 ns), set by the start of `vbn` as above.
- In the same power-up behind the real front end at fast (`build/h1/vga/pu_fast.sp` and `pu_fast_old.sp`), the plates of the bits that are off rise with the emitters to 1.27 to 1.41 V above vss at about 1.05 ns, before their 20 kohm pulls them back. That is over 1.32 V from drain to bulk of the bridge switch and from drain to source of the keeper, for up to 0.65 ns (bit 1). Before the change the plates reached 1.31 to 1.56 V and bit 2's gate 1.35 V. The bench's stand-in does not overshoot, so its `lv_max_v` (1.135 V at fast) does not show this, and neither bench checks a power-up behind the VGA. It comes from the 1 ns supply ramp of the lane bench, since a ramp much longer than 17 ns lets the 20 kohm hold the plates.
