# VGA: the idle pad pair's Cbc made att 1 two picoseconds slower

With att at 1 the pad pair carries only a 2 uA keep-alive current, but its base still takes the full pad signal, three times the tap signal that drives the active pair. Its collector-base capacitance couples that signal into the diode nodes with the opposite sign to the wanted current. The input pair's transconductance is low (about 1.6 mS with 200 ohm degeneration), so at 8 GHz the feedthrough is a sizeable fraction of the signal. Every att 1 case came out about 2 ps later than the matching att 0 case, which alone used half of the AM-to-PM limit.

We added four off devices (Q13 to Q16), each with its base and emitter on one input and its collector on the opposite diode node, so that their Cbc cancels that of the input pairs. The att 1 cases now sit within 1 ps of the att 0 ones and the spread at tt fell from 3.2 to 2.2 ps. Each pad gains the capacitance of one off npn13G2, a few fF.

Shown by a hand run of benches/ampm.sp at tt with and without the neutralising devices (build/vga/run_ampm.sh tt, `spread_ps` 3.22 and 2.16).
