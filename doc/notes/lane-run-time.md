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

So the lane can only be made much shorter without cutting what it compares by not stepping the CMOS back end at the front end's 1.2 ps. The cut we plan: the analog lane runs to the c2c outputs with `b0`, the error bits and `ck2` loaded as the other seven branches are, and a second deck runs the CMOS back end and the gearbox from those four waveforms, at the step its own edges need. Every bit still passes through every transistor of branch 0's path; what changes is that the tree's gate load on the c2c and its kickback become the 16 fF that branches 1 to 7 already use. From the table that should take a corner to about half its CPU time. It is not built yet, and the lane stays one deck until it is, with its rows compared on both for one run.
