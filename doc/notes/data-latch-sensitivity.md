# Data latch sensitivity in the bit stream

The model's characterisation now measures what the even data latch in `rx_dfe` needs to resolve a bit within its half period, with the lane's bench clock and a bit stream at the lane's rate (the sensitivity deck in `model/characterise.tcl`, described in doc/notes/model-characterisation.md). The searched bit sits between sure bits of the other sign, the latch's previous decision and the odd bit that arrives during its hold. A bit counts as resolved when the latch holds at least half of a sure decision's level at the end of the hold.

| figure (mV at the summer output) | tt | slow |
|---|---|---|
| threshold for a one after a zero | 13.93 | 20.77 |
| threshold for a zero after a one | 9.63 | 4.72 |
| half the band between them | 2.15 | 8.03 |
| static threshold at trim 0 (the trim table) | 1.09 | 1.00 |

Two things stand out:

- **Slow regeneration at slow.** At slow a one of 14 mV after a zero ends its hold at about -28 mV, unresolved and on the wrong side, while a sure one holds 150 to 160 mV. The band of 16 mV costs the slow eye 16 mV of height in the model, against 4.3 mV at tt. The cause is not found yet. The latch has 62.5 ps to track from the opposite sure level and 62.5 ps to regenerate, and the next bit of the other sign arrives during the hold.
- **Offset in the stream.** At both corners the band's centre sits 10.7 to 11.8 mV above the static threshold. `rx_ctrl` trims the latch on clocked decisions with the CTLE muted. Whether that trim also cancels the shift in a bit stream has not been simulated.

Neither is fixed here. The model's eye takes the half band and half a trim step off either side of zero, so its eye at slow (18.2 mV at 1e-12 on the long channel) is 17 mV lower than it would be without the latch. The runs:

    signoff sim signoff/lane.toml model --corner tt --out build/h3/model-tt2
    signoff sim signoff/lane.toml model --corner slow --out build/h3/model-slow

The slow bench stopped at an earlier version of the sensitivity deck, whose search steered by the sign of the held output and did not bracket the resolved threshold. Its characterisation was finished by hand with the present deck (build/h3/dev-slow/sens.tcl and finish.tcl, the latter for the AM-to-PM deck and the delay and info tables), and `python3 -m model.run` was run on the finished folder.
