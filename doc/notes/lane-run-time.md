# Lane run time: where the time goes

The transistor lane takes 55.9 to 68.9 CPU minutes a corner for its 36.6 ns in the clean-clone CI run of commit 951b5e6 (74 to 88 in earlier runs on a busier machine), against the 40 that the corners' plan aims at. To see where the time goes we ran the tt lane deck of this revision (codes 17/1/4/4 as trained, long channel) for its first 12 ns three ways, with ngspice stopped at 4 ns and at the release (8.1 ns) to read its CPU time (`stop when time = ...`, `rusage cputime`):

- **whole**: the lane deck as the bench writes it;
- **no CMOS back end**: without branch 0's CMOS tree, the two error trees and the clock tree; their inputs (`b0`, `err_e`, `err_o`, `ck2`) carry 16 fF, as branches 1 to 7 already do;
- **front end and DFE**: also without the demux and the eleven c2c; the DFE outputs carry 20 fF a side and the latch clock 30 fF.

The decks are in build/prof (v0.sp, v1.sp, v2.sp, made from build/t/lane_tt/spec/lane/tt/lane.sp of commit a6c127a's circuits), run by hand with ngspice, one thread each, on a machine at a load of 9 to 16, so the seconds are high by an unknown factor and only their ratios are read.

| deck | CPU s, 0 to 4 ns | 4 to 8.1 ns | 8.1 to 12 ns | total | accepted time points | Newton iterations |
|---|---|---|---|---|---|---|
| whole | 245 | 464 | 442 | 1151 | 10090 | 37404 |
| no CMOS back end | 120 | 237 | 259 | 615 | 10092 | 37413 |
| front end and DFE | 75 | 96 | 107 | 278 | 10092 | 36815 |

What we read from it:

- The three decks take the same time points and about the same iterations (1.19 ps a step, 3.7 iterations a point). The step is set by the 16 Gb/s front end, the data and clock sources and the `trtol` of 1 that the gearbox's XSPICE devices impose; the blocks behind it only add device evaluations at every step.
- The CMOS back end, one tree branch, two error trees and the clock tree, about 670 sg13_lv devices clocked at 2 GHz and below, costs 47% of the run. The demux and the c2c cost 29%, the front end and the DFE 24%.
- Giving the data and clock sources no breakpoints (B sources with the same corners, front end and DFE deck) took the time points down 20% and the iterations 16%, because ngspice restarts at first order with a tenth of the step after every breakpoint. The waveform at the corners then rests on the time-step control alone.

So the lane can only be made much shorter without cutting what it compares by not stepping the CMOS back end at the front end's 1.2 ps. The cut: the analog lane runs to the c2c outputs with `b0`, the error bits and `ck2` loaded as the other seven branches are, and a second deck runs the CMOS back end and the gearbox from those four waveforms, at the step its own edges need. Every bit still passes through every transistor of branch 0's path; what changes is that the tree's gate load on the c2c and its kickback become the 16 fF that branches 1 to 7 already use. From the table that should take a corner to about half its CPU time.

## The cut, built

The clean-clone CI run of commit 56a250c took 115.5 minutes here, with the single-deck lanes at 61.8 to 73.5 CPU minutes a corner, and the same content did not end within CI's 120 minutes on the CI machine. The cut is now built (commit 193df5d). lane/lane.tcl takes the body of rx_lane and writes two decks from it:

- **CML deck** (`lane_cml.sp`): bias, front end, DFE, demux and the eleven c2c, with `trtol` set to the 1 that the single deck ran at. `b0`, `err_e` and `err_o` carry 16 fF, as the seven branches without a tree always did. `ck2` carries 3 fF, the charge per edge that the clock tree's input drew from its source in the CMOS deck at tt.
- **CMOS deck** (`lane_cmos.sp`): the clock tree, branch 0's tree, the two error flops and the word gearbox, driven by PWL copies of `b0`, `err_e`, `err_o`, `ck2` and `rstn` that lane/waves.py takes from the CML deck within 10 mV. It runs at ngspice's default `trtol` of 7 (`set xtrtol=7`) with steps of at most 10 ps, because it gives only the decided bits and the CMOS supply current.

lane/waves.py then merges the two wave files on the union of their time points, with the two `vdd` currents added, so measure/lane.py reads the columns it always read.

Every PWL corner is a breakpoint, after which ngspice restarts with a short step. With the hand-over within 1 mV (25 corners an edge) the CMOS deck still stepped at 0.8 ps while the tree was switching.

We compared the cut with the single deck of commit 22ccf2c at tt, on the same trained codes (19/1/4/3). Both decks of the first run had 16 fF on `ck2`. The hand-over variants were run on the same CML waves (build/split-tt, build/splitB-t10, build/splitB-t30):

| figure at tt | single deck | CML deck, then CMOS at trtol 1 and 1 mV | CMOS at trtol 7 and 10 mV | CMOS at trtol 7 and 30 mV |
|---|---|---|---|---|
| errors in 424 branch bits and 16 word bits | 0 | 0 | 0 | 0 |
| summer eye height, mV | 59.539 | 59.536 | 59.536 | 59.536 |
| summer eye width, UI | 0.86626 | 0.86627 | 0.86627 | 0.86627 |
| h0 from the clocked threshold, % | 4.0897 | 4.0901 | 4.0901 | 4.0901 |
| energy, pJ/bit | 10.557 | 10.560 | 10.560 | 10.560 |
| word latency, UI | 319.86 | 320.41 | 320.45 | 320.42 |
| CPU s | 3772 | 2334 + 580 | 2334 + 265 | 2334 + 190 |

The lane is now one CML deck of about 62% of the single deck's time, plus a CMOS deck of a few minutes.

In the clean-clone CI run of commit 193df5d, with 3 fF on `ck2`, the lanes gave the figures of the single deck at every corner to the digits the README shows, and took 45.5 (slow) to 53.8 (fast) CPU minutes a corner, 40.6 to 48.4 of them in the CML deck. The CML deck is still over the 40 aimed at, because it keeps the front end's 1.2 ps steps, so `lane-run-time` stays pending.
