# What the model's characterisation leaves out

The statistical model takes every block from short ngspice decks at the corner (`model/characterise.tcl`, about 3 to 4.5 CPU minutes a corner). Some of them measure a simpler thing than the lane does, and the model inherits the difference.

- **Front end and DFE apart.** ngspice finds no operating point for the front end and `rx_dfe` in one deck, as the headroom benches found for the lane's parts. The front end is therefore measured open at the 30 fF wire to the DFE (`.ac`, every VGA code in both `att` settings at CTLE code 4, every CTLE code at VGA code 32), and the DFE's input admittance separately with the even latches tracking. `model/measure_char.py` joins them as a source and its load, which is exact for small signals. The summer's compression at large swing is not in it (R8 keeps the summer under 30% steering).
- **Thresholds are static.** The `dlev` and trim thresholds come from slow input ramps with the latch held in track, the mean of a ramp up and a ramp down. The clock kick, the latch's memory and regeneration are left out. For `dlev` that matters: the static threshold is 1.94 mV a code at tt, while the clocked one in the errlatch bench is 1.12 mV a code (doc/notes/error-latch-threshold.md). The model therefore sets the AGC's target about 1.7 times higher than the transistors' error latch would. The lane runs with `dlev` at zero and compares the model with the transistors on the same VGA code, so the agreement row does not see this; a trained lane on silicon would settle at the lower level.
- **h1** is the settled step of the tap, with the other phase's latch tracking a 0.35 V summer input, less the step at code 0. Its settling within the UI is the DFE loop's and is covered by `dfe_timing`.
- **AM-to-PM** comes from eight transients of the front end (200 and 1000 mVppd, VGA codes 0 and 63, both `att` settings) into a resistor and capacitor fitted to the DFE's input. It gives 1.0 ps at tt, against 2.48 ps from the full grid of the `ampm` bench (five swings, five codes, both `att` settings). The model's eye width moves by about 0.016 UI a picosecond of deterministic jitter, so the model's width at tt would be about 0.02 UI narrower with the full grid.
- **Sampling instant.** The clock path is measured from the bench clock source to the ckp-ckn crossing at the latches with the DFE and demux loads. The latch aperture (the effective sampling instant, -3.3 ps at tt) is measured on `rx_dfe` alone, without the demux loads.
- **Hold latches.** A latch in hold with balanced inputs made the operating point fail, so those latches are given trim code 24 (then 31, then -32) while the others are measured.
