# Lane start: a power-up transient from zero

The lane starts the way the silicon does. Every supply and every code source ramps from 0 V in 1 ns from t=0, all nodes start at zero (`uic`), `rstn` is low, and the bench data and the 8 GHz bench clock run from t=0. The bias settles within 10 ns of the supplies (V2), and `rstn` is released 64 bench clock periods later, about 8.1 ns after t=0. There is no operating point of the whole lane, so the circuit needs none, and no element is added in or between the blocks.

## Why not an operating point

The first lane had no operating point in ngspice-45 (note "Lane: the whole transistor lane finds no operating point"). An AC-coupled bench leaves every latch and divider balanced at DC, and ngspice steps gmin and sources over the whole circuit at once, so parts that converge alone fail together. The operating-point bench (`oplimit`) meets the same limit and runs the lane in four parts.

## The coupling capacitors

The bench driver and the bench clock are AC-coupled through 100 nF. Through 50 ohm those take microseconds to charge, which no transient of this size can afford. Giving each capacitor its steady charge with `ic=` puts the pads at their common mode while the supplies are still at zero, and that run ended in a NaN inside the VBIC model at 0.23 ns. So the capacitors start uncharged, and each bench source carries the receiver's common mode as a DC level that ramps with the supplies: `pad_cm` behind the data driver and `clock_cm` behind the clock. Behind an AC coupling the source's DC level does not reach the receiver, so the pads and the clock input see the same signal as from sources at zero, and both sides of each pair carry the same level, so no differential offset is left to decay.

The two levels come from operating points of the receivers at the same corner: the bias cell with `rx_afe` at the lane's codes for the pads, and the bias cell with `clk_rx` for the clock. Each converges alone, and together they do not (the same gmin stepping limit), so they are two decks.

## The NaN at power-up

With the settled bias cell the lane still stopped 1.3 to 2.2 ns into the ramp with "temperature limiting function received NaN". Cutting the deck down located it in the bias cell's `vterm` pull-down cascode, whose base-collector junction was more than 1 V forward while `vterm` was still low (note "Bias: QPC's base-collector junction ended the lane's power-up in a NaN"). A 50 kohm base resistor fixed it. Before that fix, Gear integration (`.option method=gear`) only moved the failure from 1.32 ns to 2.16 ns, so it is not what makes the start work. It stays in the deck because every lane run that carried bits used it; no whole-lane run with the trapezoidal rule has been made since the fix.

## The gearbox reset

The word gearbox's reset is asynchronous, and Verilog applies it only on a falling edge. A `rstn` that is low from t=0 gives it none, and `clk_250` stands still while the CMOS dividers are reset, so the gearbox came out of reset with its phase unknown and `word_clk` never toggled. The bench gives the gearbox's copy of `rstn` one falling edge at 20 to 30 ps, while the supplies are still near zero.

## Branch order

The branches carried bits 8n + 4, 8n + 5, ... 8n + 3, not 8n + 0 to 8n + 7 as first assumed. The first lane run that carried bits (ideal bias ramps in place of the bias cell, an experiment outside the project) showed every branch error-free with that rotation and with none other. The rotation follows from the divider phase that the release sets and from the channel's delay, so a channel about 1.4 ns shorter rotates it by four (design review, finding T10). The bench therefore no longer assumes it: measure/lane.py tries the eight rotations of the wiring's cyclic order, takes the one with the fewest errors over all eight branches (a tie fails), prints it as `branch_rotation` and compares the word with it. The wiring's cyclic order itself is still checked, because a branch wired out of order shows errors at every rotation.

## Cost

The front end and the DFE alone cost about 11 CPU s per simulated ns. The whole lane costs about 70 CPU s per ns, so the demux, the eleven c2c and the CMOS tree take most of it. The CMOS tree holds 17 branch slots (8.5 ns), and the gearbox assembles a word from two `clk_250` cycles, so the first word whose bits all came after the release is sampled 26.6 to 27.3 ns after it. The run is the release, 8.1 ns, plus 28.5 ns: 41 to 49 CPU minutes a corner in the CI run of commit 0bb943d, over the 30 minutes aimed at.
