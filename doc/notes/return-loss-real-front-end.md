# Return loss: the bench loaded the pads with a replica of the VGA input

The return_loss bench loaded rx_term with a hand-made copy of the VGA input: two Nx=2 pairs on 1.5 mA tails and diode loads. The VGA has had Nx=1 pairs on a 0.5 mA tail for some time, and the copy had neither the neutralising devices (Q13 to Q16) nor the DAC's tail devices on `tpad` and `ttap`. Its figure therefore said little about the pads that the lane actually has.

The bench now instantiates the front end of the lane, `spice/rx_afe.spice` (termination, VGA, vga_dac and CTLE), with the real bias cell. The CTLE runs at the lane's code 5 and its outputs carry 30 fF of wire each. Five settings are swept in one deck, each with its own operating point: the lane's VGA code 40 at att 0, and codes 0 and 63 at att 0 and att 1. The deck prints the lowest return loss of each setting (`rl_case0_db` to `rl_case4_db`) and writes one impedance table for all of them. `measure.return_loss` takes the worst row of that table as `min_db` and now also names its setting (`att_at_min`, `code_at_min`).

| corner | min_db, real front end | min_db, old replica |
|---|---|---|
| tt | 11.91 | 11.04 |
| slow | 10.90 | 10.03 |
| cold | 10.95 | |
| fast | 12.82 | |

The worst point is 8 GHz at every corner, and att 1 is 0.03 dB worse than att 0. The VGA code moves the figure by less than 0.01 dB, because the code only moves current in the quad, two stages behind the pads. The replica was pessimistic by about 0.9 dB, mostly from the larger input devices.

Shown by `signoff sim build/vga/try.toml return_loss --corner C` at each corner, with the old deck run the same way at tt and slow as bench `return_loss_old`.
