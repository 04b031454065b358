# dfe_timing: settled h1 and real loads

The first dfe_timing deck took the end of the h1 step as minus its start, because the odd latch kicks the summer back 62.5 ps after the even latch opens and the settled value is never seen on that edge. It ran h1 at code 16 only, loaded the data and error outputs with hand copies of a CML input pair, put 80 fF on the clock in place of its real load, and printed the lowest tail collector voltage of the data and error latches as `tail_min_v`, which is not a Vce.

We changed the deck as follows:

- The h1 waveform is still the odd summer output less its value in a run with the h1 DAC at code 0, so the data and the kickback cancel.
- The settled h1 is now measured. With the pattern 0 1 1 1 1 1 1 1, the even latch holds a 1 for 375 ps before it takes the 0. The deck averages the h1 waveform over the last two clock periods of that stretch and uses the result as the end of the step. The settling target is 90% of the way from the value at the opening edge to this settled value.
- The step is run with the real DAC current at the lane's code (8) and at full scale (31), each against the same code-0 reference. `slack_ps` is the smaller of the two.
- The DFE outputs are loaded by the stages of rx_demux that see them in the lane (both dividers, both 4 GHz demux stages, both error retimers), wired as in rx_demux. Only the 2 GHz demux stages are left out.
- `tail_vce_min_v` is the collector-emitter voltage of the two data-latch tails (Q11, Q28) at the falling and rising clock crossings after the even latch opens. The deck also prints the largest Vce and the largest forward base-collector voltage over every npn13G2 of dfe_core in both runs, and the lowest Vce of the summer tails and of the h1 cascodes.

The internal nets of dfe_core keep their names in the drawn schematic (labels on the wires), because the deck probes them.

| Corner | slack_ps | code 8 (ps) | full (ps) | h1 code 8 (mV) | h1 full (mV) | tail Vce (V) | max Vce (V) | max forward Vbc (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 28.6 | 37.9 | 28.6 | 22.7 | 86.8 | 0.526 | 1.385 | 0.333 |
| slow | 12.9 | 28.7 | 12.9 | 20.8 | 77.0 | 0.514 | 1.281 | 0.282 |
| cold | 22.8 | 33.6 | 22.8 | 21.2 | 81.5 | 0.339 | 1.392 | 0.558 |
| fast | 37.3 | 43.4 | 37.3 | 24.0 | 92.9 | 0.603 | 1.449 | 0.303 |

A full-scale h1 settles more slowly (25.8 ps against 18.3 ps at tt from the latch output crossing), so full scale sets the slack.

At cold the data-latch tails (Q11, Q28) are forward biased by 0.56 V from base to collector at the clock crossing, over the 0.4 V allowed (0.33 V at tt and 0.28 V at slow, where the tails are also the worst pair). Their base is `vbn` and their collector `lc_e` sits one Vbe below the clock, which crosses near 1.36 V and peaks at 1.45 V at cold. Raising the clock by the 0.16 V the tails need would put the clock pair itself at about 0.42 V forward (0.26 V now), because its collectors, the track and hold emitters, sit one Vbe below the summer and latch outputs and fall to 1.18 V. So at cold the stack of load, data pair, clock pair and tail does not fit under 2.375 V with 0.4 V on both junctions at the present clock swing. The clock level comes from clk_rx, which already tracks Vbe, and we left dfe_core unchanged. A higher clock common mode with a smaller swing, or a lower base for the latch tails, are the ways to look at.

The deck needs an operating point of the DFE together with the dividers and retimers, with the clock balanced at DC. While the idac left its outputs without current at code 0, the code-0 reference failed to converge, and with some intermediate versions of the divider and retimer netlists the operating point failed at every code. It converged at every code with the cells as they stood at the time of the runs above.

Shown by (CORNER is tt, slow, cold or fast; the log lists the Vce and forward Vbc of every pair):

    signoff sim build/dfe/try.toml dfe_timing --corner CORNER --out build/dfe/final-CORNER

Since the marginal bit was added (note "dfe_timing: the marginal bit"), `slack_ps` is the worse of this transparent-path slack, now printed as `slack_transparent_ps`, and the marginal bit's.
