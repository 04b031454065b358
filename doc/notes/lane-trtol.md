# The lane's time step under the word gearbox

The word gearbox in the transistor lane deck is an XSPICE d_cosim device, and with any XSPICE device in the circuit ngspice lowers `trtol` from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices" in lane.log). The lane then steps about 1.1 ps on average, and the transistor run takes 74 to 88 CPU minutes a corner.

We tried giving the analog deck its default back with `set xtrtol=7` before `run`, which ngspice honours ("Override trtol to 7"). At tt on the long channel, on the codes that rx_ctrl trained (17/1/4/4, the same as in CI), the run took 63 CPU minutes (3792 s) instead of about 74, and its figures moved:

| figure at tt | trtol 1 (CI run of commit ef90768) | trtol 7 |
|---|---|---|
| errors, bits | 0, 424 | 0, 424 |
| summer eye height, mV | 61.6 | 58.5 |
| summer eye width, UI | 0.86 | 0.83 |
| h0 against the clocked threshold, % | 13.2 | 16.2 |
| model agreement, % | 10.2 | 16.0 |
| energy, pJ/bit | 10.56 | 10.56 |

The looser step control moves the eye by 3 mV and takes `lane_h0_threshold` over its 15% bar at tt, for a saving of about 15% in CPU time. The deck keeps `trtol` at 1. The run was `signoff sim signoff/lane.toml lane --corner tt` on commit 0532be8 with the one line added, in its own worktree (build/lane-tt-x7).

Taking the gearbox out of the transistor deck, with the tree outputs fed to the RTL afterwards, would give ngspice its default `trtol` of 7 in the same way, so it would move the figures just as much. The two-deck lane (note "Lane run time: where the time goes") therefore sets `trtol` to 1 in its CML deck, which holds everything up to the c2c outputs, and lets the CMOS deck behind it run at 7.

The short channel at tt was run on the same deck with trtol 7 (build/lane-short): 0 errors in 424 bits, 16 word bits without an error, a summer eye of 87.8 mV and 0.93 UI, h0 52.5 mV, 55 CPU minutes. It is not the product deck, so `make lane-short` still has to run on it.

`make lane-short` has since run on the product deck (trtol 1, commit 61d9362, build/lane-short): 0 errors in 424 bits, 16 word bits without an error, a summer eye of 89.4 mV and 0.930 UI, h0 52.2 mV (13.2% from the clocked threshold), model agreement 12.7%, on codes 15/1/0/2, in 37.1 CPU minutes. Against the trtol 7 run the eye is 1.6 mV higher and h0 0.3 mV lower.
