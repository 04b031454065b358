# Lane: the word lost its second half in the co-simulation

In the CI run on a clean clone of commit 0bb943d the lane carried all 424 branch bits without an error at tt, slow, cold and fast, but the word compare found 4 or 5 errors in its 16 bits at every corner, so `lane_prbs_typical` and `lane_prbs` failed. The tree was not the cause: a deck of the clock tree and the branch-0 tree alone, driven by a 2 Gb/s PRBS7 (build/lead/tree), shows q0 to q7 holding eight consecutive branch bits with q0 the earliest, as spice/rx_tree.spice says.

## Cause

The word bits 64 to 71 stayed at zero for the whole run, while bits 0 to 7 carried the first half of each word. A probe of the gearbox alone in d_cosim, with one pulse on q0 and one on q7 (decks run by hand, not kept), gave the same: the first half reached the outputs, and the second half reached none. d_cosim with Icarus passes at most 64 bits of a port, and the gearbox's `word` port has 128, so `word[127:64]` never left the co-simulation.

## First fix, not enough

The lane bench compiles the gearbox inside a wrapper (lane/rx_gearbox_bench.sv) that hands the word out as two 64-bit ports, `word_low` and `word_high`. The bench's output vector keeps its order (bits 0 to 127, then `word_clk`), and the gearbox itself is unchanged. The same probe then shows q0 of the second half on bit 64 and q7 of the first half on bit 7.

With the wrapper the lane at slow (`signoff sim signoff/lane.toml lane --corner slow` on commit 0ef4076) still counted 9 errors in 16 word bits with all 424 branch bits right, so the split is not the whole fix. The bit order of the word ports in d_cosim is next to check, bit by bit, with the gearbox alone. The runs at tt, cold and fast had not finished when this revision was committed.
