# Clock common mode from a Vbe replica

The first `clk_rx` set its levels with fixed resistor drops. The input common mode `vct` came from a divider at 0.66 VCC (XR3 and XR4), the first stage sat at VCC - 0.85 V behind 375 ohm and the second at VCC - 1.0 V behind 180 ohm. At cold the second stage was forward 0.33 V at the clock peak, because its inputs sat 0.12 V above its outputs, and the error latches' clock pairs were forward 0.34 V. A fixed drop also ignores Vbe, so a level that is right at cold is wrong at the other corners.

## Design

Both buffer stages now have the same kind of load. The common node hangs from VCC on a resistor with a diode-connected npn13G2 across it (R8 and D1, R12 and D2). At cold the diode carries a quarter of the tail current in stage 1 and half in stage 2. As Vbe falls with temperature it takes more, so the clock moves up with the latches' own Vbe and the latch clock pairs keep about the same forward bias at every corner. The pair resistors give about 100 mV a side.

- Stage 1 (2 mA): 120 ohm pair resistors, R8 573 ohm, D1 one unit. Its output sits within 35 mV of the clock level, so the second stage is never forward by much more than the two swings.
- Stage 2 (5 mA): 40 ohm pair resistors, R12 400 ohm, D2 two units.
- `vct` is the common mode of the first stage output, taken through two 2 k resistors (RV1, RV2). The first stage input then sits at its own output level, and the node has no time constant beyond 1 k and C1 (about 1 ns).
- The `vcas` and `vcas_out` dividers run at 0.8 mA each (half the resistance), so their 1 pF decoupling settles within about 3.5 ns of the end of a supply ramp.

With the board's 100 nF coupling, the pads take their common mode from the coupling capacitors for hundreds of microseconds, so a power-up bench must start them at the source mean less `vct` of the corner: 1.53 V at tt, 1.46 V at slow, 1.38 V at cold and 1.63 V at fast.

## Results

From the `clock` bench (rx_dfe and rx_demux with their real loads, 1.5 ns after an operating point):

| corner | clock CM | swing a side | highest clock pair Vbc | stage 2 Vbc | lowest tail Vce at the crossing |
|---|---|---|---|---|---|
| tt | VCC - 0.99 V | 96 mV | 0.31 V | 0.24 V | 0.53 V |
| slow | VCC - 0.94 V | 85 mV | 0.26 V | 0.22 V | 0.51 V |
| cold | VCC - 1.02 V | 93 mV | 0.30 V | 0.23 V | 0.34 V |
| fast | VCC - 1.01 V | 103 mV | 0.34 V | 0.24 V | 0.60 V |

The highest clock pair is always in an error latch, and the lowest tail is always a data or error latch tail. At cold, before the change, those were 0.34 V and 0.39 V.

At cold the latch tails are still forward biased by about 0.54 V base to collector. The clock level cannot remove this: with the data at VCC - 0.25 V, a clock pair at 0.3 V forward and a tail base near 1 V, the tail collector can rise only to about 0.45 V at VCC 2.375 V, and raising the clock to relieve the tails drives the clock pairs further into saturation.

## Start-up

In `clock_start` (supplies ramped in 2 ns, bench clock from t=0) the receiver follows `vbn` with no slow node of its own. With a bench reference for `vbn`, the clock common mode is within 10 mV of its final value 4.4 ns after t=0 at tt and 4.3 ns at cold. With the real bias it takes 6.8 ns at tt and more than 7 ns at slow, and at cold the bias had not started by 8 ns (`vbn` 0.70 V), so the clock was still off.

The figures come from these runs, with the `clock` and `clock_start` benches added to a copy of `signoff/lane.toml`. The bench-reference runs use a copy of `clock_start.sp` kept in the run folder, with a 1 mA diode reference in place of the bias cell.

    signoff sim build/clock/try.toml clock --corner cold --out build/clock/final-cold
    signoff sim build/clock/try.toml clock_start --corner tt --out build/clock/start-tt
    signoff sim build/clock/try.toml clock_start_ref --corner cold --out build/clock/startref-cold

## The start bench was dropped

`clock_start` ramped the supplies in 2 ns and looked at the clock 5 ns later. At cold the bias was still coming up then (`vbn` 0.70 V), so the clock had not started, and its settling time still read 7 ns, because the common mode had settled at VCC with no current. The bench no longer stands for the lane's start, which ramps in 1 ns and releases `rstn` at 8.1 ns, so it is gone. The lane bench itself shows the clock starting at every corner: every branch decides from 2 ns after the release.

    signoff sim signoff/lane.toml clock_start --corner cold --out build/lead/cs-cold   (commit df35eb0, before the bench was removed)
