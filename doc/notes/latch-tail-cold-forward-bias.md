# Latch tails forward-biased at cold

Every npn13G2 tail source of a CML latch sits on `vbn`, and its collector is the common emitter of the clock pair, one Vbe under the higher clock base. At the cold corner (ss, VCC 2.375 V, VDD 1.14 V, -10 C, res, cap and hbt wcs) this collector is lower than the base by more than the plan's 0.4 V limit for any npn13G2 outside the bias diodes. The worst cases in the first lane are the error latch tail (`cml_latch` XQ3, 0.548 V), the data latch tails (`dfe_core` XQ11 and XQ28, 0.547 V), the clock receiver's second stage (`clk_rx` XQ6, 0.528 V) and the demux latch tails (0.43 to 0.44 V). At tt, slow and fast they are 0.2 to 0.35 V.

We tried three changes on copies of the data latch. None of them is applied to a product cell.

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
