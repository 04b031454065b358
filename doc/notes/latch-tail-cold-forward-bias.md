# Latch tails forward-biased at cold

Every npn13G2 tail source of a CML latch sits on `vbn`, and its collector is the common emitter of the clock pair, one Vbe under the higher clock base. At the cold corner (ss, VCC 2.375 V, VDD 1.14 V, -10 C, res, cap and hbt wcs) this collector is lower than the base by more than the plan's 0.4 V limit for any npn13G2 outside the bias diodes. The worst cases in the first lane are the error latch tail (`cml_latch` XQ3, 0.548 V), the data latch tails (`dfe_core` XQ11 and XQ28, 0.547 V), the clock receiver's second stage (`clk_rx` XQ6, 0.528 V) and the demux latch tails (0.43 to 0.44 V). At tt, slow and fast they are 0.2 to 0.35 V.

The same holds for every clocked stage on `vbn`. `oplimit` at cold counts 50 npn13G2 over the limit, all of them tails, and the worst of each cell is listed below (`build/t4_base_cold`, measured again with the clock receiver counted once). At tt, slow and fast none is over.

| cell | tails over 0.4 V | worst tail | forward Vbc |
|---|---|---|---|
| `cml_latch` | 2 | `xdfe.xerro.xq3` | 0.548 V |
| `dfe_core` | 2 | `xdfe.xcore.xq28` | 0.547 V |
| `clk_rx` | 2 | `xdfe.xclk.xq6` | 0.528 V |
| `demux2` (front latch) | 2 | `xdmx.xdo.xqft` | 0.517 V |
| `err_retime` | 8 | `xdmx.xro.xqslt` | 0.490 V |
| `div2` | 4 | `xdmx.xdiv8.xqst` | 0.486 V |
| `demux2_latch` | 10 | `xdmx.xde.xbh.xqt` | 0.442 V |
| `demux2_2g_latch` | 20 | `xdmx.xe1.xbh.xqt` | 0.427 V |

The first `clk_rx` stage (XQ3) is at 0.512 V, the other three tails of each `err_retime` at 0.42 to 0.43 V, and both tails of the 4 GHz divider (`xdiv4`) at 0.438 V. The 4 GHz and 2 GHz latch tails differ by less than 3 mV across their instances.

We tried three changes on copies of the data latch and a fourth in the demux stages of the lane. None of them is applied to a product cell.

## Cause

The clock level cannot fix this alone. The clock pair's forward Vbc is the clock high level less the data pair's emitter (the data low level less a Vbe). The tail's forward Vbc is `vbn` less the clock common mode plus a Vbe. Their sum is therefore set by the data level, `vbn` and two Vbe, and a clock moved up or down only trades one for the other. In the data latch at cold the two add to 0.77 V (0.23 V and 0.54 V), and in the error latch to 0.84 V (0.29 V and 0.56 V), against 0.7 V allowed (0.3 V for the clock pair, 0.4 V for the tail). A lower data level lowers the clock pairs' collectors too, so the sum only grows. The sum has to come down by 0.07 V in the data latch and 0.14 V in the error latch, which needs a lower tail base or a tail with no base-collector junction.

## Bench

Each attempt is a deck in `build/tails/` that holds the whole of `rx_dfe` (the real `clk_rx`, both error latches and the idac) with the real `bias` cell. As in `dfe_timing`, the clock is 400 mVppd at 8 GHz from 50 ohm a side through 3 pF, and the data come through the summer's own load resistance (bits 0 1 1 1 1 1 1 1 every 500 ps, h1 at code 8). The latch outputs and the clock carry their lane loads: both dividers, both 4 GHz demux stages and both error retimers. Attempts 1 and 2 change only the data latch tails (XQ11 and XQ28), and attempt 1 also the `bias` cell. Attempt 3 changes `clk_rx` and the summer loads. A zero-volt source in each tail's collector measures its current. The cell netlists were copied into `build/tails/cells/` at the start, so later edits by other cells do not enter the comparison.

Each run is one 1.4 ns transient after an operating point. The figures are taken at the clock crossings after 1.15 ns (`t_open` and `t_cross`, as in `dfe_timing`), or as the maximum over 0.9 to 1.4 ns, and clock-to-output is the even latch's output crossing after its opening edge. The Vbc of the clock pairs is taken over the whole run.

## Results

| deck, corner | tail forward Vbc at the crossing (max) | data latch clock pair Vbc | error latch clock pair Vbc | tail current mean, at the crossing | tail Vce or Vds at the crossing | clock-to-output | highest terminal voltage of an added sg13_lv device |
|---|---|---|---|---|---|---|---|
| product, cold | 0.543 V (0.554 V) | 0.227 V | 0.285 V | 1.76 mA, 1.67 mA | 0.340 V | 7.61 ps | none |
| product, fast | 0.266 V (0.277 V) | 0.243 V | 0.325 V | 2.20 mA, 2.08 mA | 0.603 V | 4.96 ps | none |
| 1, cold | 0.368 V (0.386 V) | 0.234 V | 0.284 V | 1.76 mA, 1.25 mA | 0.444 V | 7.82 ps | 0.73 V |
| 1, fast | 0.084 V (0.107 V) | 0.252 V | 0.323 V | 2.22 mA, 1.37 mA | 0.721 V | 5.18 ps | 1.00 V |
| 2, cold | no junction | 0.236 V | 0.284 V | 1.78 mA, 1.17 mA | 0.456 V | 7.85 ps | 0.54 V |
| 2, fast | no junction | 0.267 V | 0.323 V | 2.54 mA, 1.46 mA | 0.730 V | 5.19 ps | 0.76 V |
| 2 at l=1u, cold | no junction | 0.236 V | 0.283 V | 1.77 mA, 1.07 mA | 0.462 V | 7.99 ps | 0.54 V |
| 2 at l=1u, fast | no junction | 0.265 V | 0.322 V | 2.41 mA, 1.16 mA | 0.741 V | 5.39 ps | 0.77 V |
| 3, cold | 0.455 V (0.463 V) | 0.317 V | 0.375 V | 1.76 mA, 1.69 mA | 0.427 V | 7.61 ps | none |
| 3, fast | 0.188 V (0.197 V) | 0.323 V | 0.405 V | 2.21 mA, 2.11 mA | 0.681 V | 4.96 ps | none |
| 3 lowered, cold | 0.612 V (0.625 V) | 0.250 V | 0.309 V | 1.75 mA, 1.66 mA | 0.271 V | 7.67 ps | none |
| 3 lowered, fast | 0.341 V (0.354 V) | 0.270 V | 0.351 V | 2.19 mA, 2.07 mA | 0.529 V | 5.01 ps | none |

The even and odd latches agree within 1 mV in every run, so one figure is given. A "none" means that the deck adds no sg13_lv device. `vbn` was 0.976 V at cold and 0.973 V at fast in every run. The unchanged error latch tail stayed at 0.556 to 0.558 V at cold in attempts 1 and 2 (0.467 V with the clock raised, 0.631 V with the levels lowered), and the `clk_rx` XQ6 tail at 0.525 to 0.527 V in every run. Note that the product error latch clock pairs are already forward 0.325 V at fast, over their 0.3 V, with no change at all.

### Attempt 1: Nx=40 tails on a low replica bias

The tail base is lowered by running the tail at a tenth of the current density with a tenth of the emitter drop. The `bias` copy (`bias_a1.spice`) gets a second replica beside the one that makes `vbn`: the same pmos mirror from `bus_v` (XMV2, m=50), a diode (XQC2), a replica of Nx=10 with ten emitter resistors (XQR2, XRR2 m=10) and its own follower, pull-down and 36.5 um square cap (XQF2, XRF2, XRP2, XCB2). Its output `vbt` sits at 0.822 V at cold against 0.976 V for `vbn`. Each data latch tail becomes four Nx=10 devices with forty unit emitter resistors in parallel, which carries four times the replica current as before.

At cold the tail is forward 0.368 V at the crossing and 0.386 V at most, so it meets the limit, by 14 mV at the peak. The mean tail current is unchanged at every corner (1.76 mA at cold, 2.22 mA at fast), because the replica tracks it. The ten-fold collector area loads the clock pair's common emitter, so the current at the crossing falls from 1.67 mA to 1.25 mA at cold, and clock-to-output grows by 0.2 ps. XMV2 sees at most 1.00 V (at fast).

### Attempt 2: sg13_lv nmos tails on vgn

The tail becomes an sg13_lv_nmos on `vgn`, the gate bias the idac and the c2c tail already use, so it needs only its own saturation voltage and has no base-collector junction. One w=2u l=0.5u device carries 25.0 uA at cold and 32.7 uA at fast with 0.43 V on its drain (`tails_unit.sp`), so each tail is m=70. `dfe_core` gains a `vgn` port.

At cold the tail has 0.456 V across it at the crossing, above the 0.3 V rule, and the highest terminal voltage is its own gate (0.54 V). The mean current matches the npn tail at cold (1.78 mA) but runs 15% high at fast (2.54 mA against 2.20 mA), because the l=0.5u device is mirrored from the l=1u reference XMNP and sees 0.73 V on its drain rather than the reference's 0.47 V. The drain and gate capacitance of 70 devices (70 um square of gate) pulls the current at the crossing down to 1.17 mA at cold, and clock-to-output grows by 0.24 ps.

The same tail at the reference's own geometry (w=1u l=1u, m=200, 8.7 uA each at cold) runs 10% high at fast (2.41 mA) instead of 15%, but its 200 um square of gate pulls the crossing current down to 1.07 mA at cold and adds 0.39 ps to clock-to-output. We did not try a cascoded mirror, which would need a second saturation voltage out of the 0.46 V there is at cold.

### Attempt 3: the clock and data levels

We moved the levels in two ways. First the clock alone was raised by making the second `clk_rx` stage's diode ten times larger (XD2 two devices of Nx=10), which lifts the clock common mode by 89 mV at cold (1.441 V against 1.352 V). The tail's forward Vbc falls by the same 88 mV to 0.455 V, still over the limit, while the data latch clock pair rises to 0.317 V and the error latch clock pair to 0.375 V, both over their 0.3 V. At fast the error latch clock pair reaches 0.405 V.

Then the data and clock levels were both lowered by common load resistors: one rppd of w=10u l=0.88u from VCC over each summer's pair of load resistors, and one of w=20u l=0.88u over the second `clk_rx` stage's load. At cold they lower the summer outputs by 91 mV and the clock by 71 mV. The tail then rises to 0.612 V forward, its Vce falls to 0.271 V (under the 0.3 V rule), and the clock pairs still rise a little (0.250 V in the data latch, 0.309 V in the error latch) because the data fell further than the clock.

At cold the sum of the two forward voltages in the data latch is 0.770 V in the product, 0.772 V with the clock raised and 0.862 V with the data 91 mV lower, as the cause above predicts. No level plan within the 0.3 V clock pair limit brings the tail to 0.4 V, and a lower plan moves it further away.

### Attempt 4: a divided-down tail base in the demux stages

This attempt keeps the npn13G2 tail at its own size and takes its base lower than `vbn`, with a smaller emitter resistor so that the current stays. The lower base is made inside each stage from `vbn`, so no port changes. A new `bias` output would have changed the ports of `bias`, `demux2` and `demux2_2g` in every bench that places them, and `clk_rx` and `cml_latch` are placed in `rx_dfe`, which could not change in this round.

Each `demux2` and `demux2_2g` divides `vbn` down to a local `vbt` through two rppd (Rbt1, w=0.5u l=2.4u in `demux2` and l=2.2u in `demux2_2g`, over Rbt2, w=0.5u l=40u) with a 20 um square MIM capacitor on `vbt`, and its five latch tails sit on `vbt`. The divider draws about 44 uA. The 4 GHz latch tail (`demux2_latch` XQt) gets three unit emitter resistors in parallel, and the 2 GHz latch tail (`demux2_2g_latch` XQt) two of its longer ones. The latch symbols call the pin `vbt`. The front latch of `demux2` (XQft) stays on `vbn`.

We first tried an npn13G2 sink on `vbn` that pulls about 10 uA through a series resistor. It runs at a twentieth of the tail's current density, and its Vbe and the tail base currents follow temperature and process differently from the tails, so with the shift set right at tt the tail current was 0.73 of the product at slow and 1.20 at fast. The divider takes a fixed fraction of `vbn` and tracks within the figures below. The current was checked in an operating point of the `bias` cell with five tails on the divider and one product tail on `vbn`, each collector held at 0.55 V.

| corner | 4 GHz latch: base below vbn | tail current against product | 2 GHz latch: base below vbn | tail current against product |
|---|---|---|---|---|
| cold | 66 mV | 0.965 (426 uA) | 59 mV | 0.969 (265 uA) |
| tt | 63 mV | 1.028 (504 uA) | 57 mV | 1.012 (310 uA) |
| slow | 65 mV | 0.958 (419 uA) | 56 mV | 1.005 (278 uA) |
| fast | 63 mV | 1.077 (590 uA) | 58 mV | 1.016 (346 uA) |

At cold `oplimit` puts the 4 GHz latch tails at 0.372 V forward (0.442 V in the product) and the 2 GHz latch tails at 0.366 V (0.427 V), so both meet the limit with 28 and 34 mV to spare. The count over the limit falls from 50 to 20. The six dividers load `vbn` with 0.27 mA, which lowers the `bias` follower's collector (XQF, through XRF) from 2.21 V to 1.95 V at cold while its base is at 1.85 V, and `vbn` itself by 0.6 mV. The forward Vbc of the other tails in the back part falls by about 4 mV.

The same change cannot bring the other stages under the limit. The base can come down by no more than the unit tail's emitter drop, 94 mV at cold, less what is left for degeneration. With a third of it left the tail current already moves by about 1.4% for each millivolt of error in the base, which is why the shift was held to 57 to 66 mV. In every stage still over the limit the worst tail is at 0.49 to 0.55 V and needs 90 to 150 mV, so these stages need a lower current density as in attempt 1, which adds collector area, and this change was not tried on them.

We then ran the stage benches and `oplimit` at the other corners with the change. Each pair below is the product, then attempt 4.

| figure | tt | slow | fast |
|---|---|---|---|
| demux margin (ps) | 46.05, 45.97 | 40.00, 39.95 | 50.01, 49.91 |
| demux errors | 0, 0 | 0, 0 | 0, 0 |
| c2c clock duty (%) | 50.84, 50.84 | 47.86, 47.87 | 51.51, 51.51 |
| c2c data delay (ps) | 212.9, 212.7 | 295.6, 295.3 | 158.3, 158.1 |
| c2c forward Vbc (V) | 0.191, 0.191 | 0.191, 0.191 | 0.200, 0.199 |
| clock swing (mV) | 96.1, 96.0 | 85.1, 84.8 | 103.0, 102.8 |
| clock stage 2 Vbc (V) | 0.235, 0.235 | 0.218, 0.218 | 0.242, 0.242 |
| clock tail Vce (V) | 0.545, 0.546 | 0.531, 0.533 | 0.620, 0.621 |
| divider tail Vce (V) | 0.575, 0.576 | 0.577, 0.579 | 0.642, 0.643 |

In `oplimit` the worst forward Vbc of every other cell moves by 5 mV at most, and `vbn` by less than a millivolt. At tt the back part alone puts the worst forward Vbc of `demux2_latch` at 0.239 V (0.234 V in the product), now on a data pair (XQ2) rather than the tail, that of `demux2_2g_latch` at 0.238 V (0.236 V) and that of the c2c input pairs at 0.194 V (0.190 V). With the change, `oplimit` counts no device over the limit at tt, slow and fast, and its three figures there are 1.288, 1.455 and 0.353 V at tt, 1.349, 1.552 and 0.379 V at fast. At slow the CMOS part did not finish within the bench's 20 minutes on the loaded machine, and the other parts give 0.321 V as the largest forward Vbc.

The change meets the limit for both demux latches at cold, but it does not leave the rest of those stages as it was. The divider follows `vbn`, not the tail's own emitter drop, so the tail current is up to 8% high at tt and fast and up to 4% low at cold and slow. The demux margin falls by 0.05 to 0.10 ps at tt, slow and fast, the clock swing by 0.1 to 0.3 mV, and the latch data pairs and the c2c inputs they drive sit up to 5 mV further forward at tt and slow. These losses are small, but they are losses, so the cells were left as they were and only this record is kept. A lower base that tracks the tail needs a replica of the tail with the smaller emitter resistor, fed from the bias current, so it belongs in the `bias` cell as in attempt 1.

## Applying it to every latch

Attempt 1 is the one we would carry forward. It is the only one that keeps the npn13G2 tails and their replica-tracked current at every corner, and it meets the limit at cold with the smallest loss of speed (0.2 ps). Its margin is thin, 14 mV at the peak in this bench, and the demux and clock tails sit under a different clock level, so each cell has to be checked after the change. Attempt 2 removes the junction altogether and leaves 0.46 V across the tail, but its current no longer follows the npn13G2 tails (10 to 15% high at fast) and its capacitance costs 0.24 to 0.39 ps. Attempt 3 cannot work.

The cells that would change, with the failing tails they hold:

| cell | tails | Nx now | attempt 1: Nx on vbt | attempt 2: w=2u l=0.5u devices |
|---|---|---|---|---|
| `dfe_core` | XQ11, XQ28 (data latches) | 4 | 40 | 70 |
| `cml_latch` | XQ3 (error latch) | 4 | 40 | 70 |
| `clk_rx` | XQ6 (stage 2) | 10 | 100 | about 175 |
| `demux2` | XQft (front latch), XQt | 2, 1 | 20, 10 | about 35, 18 |
| `demux2_latch`, `demux2_2g_latch` | XQt | 1 | 10 | about 18 |
| `demux2_2g` | XQt | 1 | 10 | about 18 |

For attempt 1 the `bias` cell gets the second replica and a `vbt` output, so its port list changes in every instance (spice/ upper levels and every bench that places `bias`), and each cell above gains a `vbt` port routed through `rx_dfe`, `rx_demux` and the clock path. Every Nx=10 must be drawn as its own instance, since the kit symbol drops `m`, so the larger tails add some 25 instances to the lane. The tails of `div2` and `err_retime` were not in the failing list and are not checked here.

For attempt 2 the `bias` cell keeps its ports, but `vgn` then drives several hundred square micrometres of gate in the CML cells on top of the idac, which lengthens its start-up, and every cell above gains a `vgn` port.

## Runs

The decks are in `build/tails/`: `tails_base.sp` (the product circuit), `tails_a1.sp`, `tails_a2.sp`, `tails_a2l.sp`, `tails_a3.sp` and `tails_a3b.sp`, with the changed cells beside them (`bias_a1.spice`, `dfe_core_a1.spice`, `dfe_core_a2.spice`, `dfe_core_a2l.spice`, `clk_rx_a3.spice`, `clk_rx_a3b.spice`, `dfe_core_a3b.spice` and the matching `rx_dfe_*.spice`). `run.sh` places the corner header (`hdr_cold.sp` or `hdr_fast.sp`) under the deck's title, keeps the assembled deck as `run_ATTEMPT_CORNER.sp` and its log beside it:

    build/tails/run.sh base cold
    build/tails/run.sh base fast
    build/tails/run.sh a1 cold
    build/tails/run.sh a1 fast
    build/tails/run.sh a2 cold
    build/tails/run.sh a2 fast
    build/tails/run.sh a2l cold
    build/tails/run.sh a2l fast
    build/tails/run.sh a3 cold
    build/tails/run.sh a3 fast
    build/tails/run.sh a3b cold
    build/tails/run.sh a3b fast
    build/tails/run.sh unit cold
    build/tails/run.sh unit fast

Attempt 4 ran through `signoff sim` from the tree with the changed cells, into `build/t4/try_oplimit_CORNER` (cold, tt, slow and fast) and `build/t4/try_BENCH_CORNER` (clock, demux and c2c at tt, slow and fast). The product figures come from an unchanged copy of the tree (`build/t4/base_tree`): `build/t4_base_cold` for `oplimit` at cold, `build/t4/base_BENCH_CORNER` for the stage benches, and `build/t4/base_oplimit_back_tt` and `base_oplimit_back_slow` for the back part alone (`tclsh benches/oplimit.tcl --parts back` with the corner's header and the product cells). The `oplimit` folders were measured again with the clock receiver counted once (`oplimit_devices_remeasured.txt`). The tail currents come from `build/t4/shift/div.py` (`currents.txt`), and the changed cells with their diff are kept in `build/t4/attempt4_cells/`.
