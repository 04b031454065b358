# Lane: the whole transistor lane finds no operating point

Every block reaches its operating point on its own bench, but the whole lane (bias, termination, VGA, CTLE, DFE with the clock receiver, CML demux and dividers, eleven c2c, the CMOS clock tree and one branch tree, the long channel, the AC-coupled driver and clock) does not. So no PRBS bit has been carried through it yet, and every lane row stands on the pending list.

What was seen, on op-only decks at tt with ideal DC sources at the cuts:

- ngspice's dynamic gmin, true gmin and source stepping each fail on the whole lane after minutes.
- The CML blocks converge only by true gmin stepping, and the CMOS clock tree only by dynamic gmin stepping (direct Newton fails on it even with 1000 iterations). A deck holding the demux with one c2c and, unconnected beside it, the clock tree fails all three methods, while each part converges alone. The start-up methods act on the whole circuit at once, so no single one serves both parts.
- The transient operating point (`optran 0 0 0 50p 50n 0`) stops with "timestep too small" on an npn13G2 in the error-bit c2c. It would also start the 100 nF coupling capacitors uncharged, which takes microseconds to settle, so it is not an honest start.
- Nodesets for all 5300 nodes from the block operating points did not converge in 15 minutes. Those block decks drove the clock receiver with a 200 mV DC clock, while the AC-coupled lane has none at DC, so the guesses did not match.
- `.tran uic` with initial conditions from the block operating points fails at its first time point, because device-internal nodes start at zero.

The lane bench now takes its start state from a start deck (the lane as DC sees it, without coupling capacitors and gearbox), powered up by a transient with the supplies ramped over 10 ns, whose node voltages become nodesets for a true operating point with the capacitors in place. That start deck still ends in "timestep too small" with NaN on every node, about 20 CPU minutes in, on a device in the bias cell (xs1 or xdb) or in the error-bit c2c input pair. The bias cell is also slow to start (vbn at 0.15 V 2 ns into the ramp).

A start deck of the CML part alone (the lane without the CMOS tree, the coupling capacitors and the gearbox, the eleven c2c kept) fails the same way after 14 minutes at tt with `optran 0 0 0 50p 50n 0`, again on the error-bit c2c (xc2c_err_o.xq2). With ideal demux inputs the demux and the eleven c2c converge, so the error path from the error latches through err_retime, with the clock balanced at DC, is the next place to look.

Checked and cleared: the c2c folding pmos are not forward-biased at the operating point (sources at 0.87 and 1.17 V, below vdd), and with `rstn` low every divider state is defined.

In the CI run on a clean clone of commit 81c1617 the same bench gave a different picture at each corner. At slow the start deck converged in 8 minutes, the main operating point converged by true gmin stepping (vcc currents 10.6, 20.8, 18.9 and 4.7 mA for the AFE, DFE, demux and c2c groups, vdd 3.1 mA), and the 26 ns transient then ran until the bench's 60-minute limit stopped it. At cold and fast the start deck converged, but the main operating point failed all three stepping methods and the transient operating point. At tt the start deck failed as before.

Next: build the start state from pieces that do converge, each fed its lane DC inputs (front end by a short transient, demux and c2c by true gmin stepping, CMOS by dynamic gmin), and nodeset the whole deck from them, since direct Newton converges from self-consistent nodesets on the demux. Find the NaN in the bias cell's start-up.

Shown by: `signoff sim signoff/lane.toml lane --corner tt --out build/lane-tt`, which stops with "the start deck failed" after about 20 CPU minutes.

## What replaced it

The lane no longer looks for an operating point. It starts by a power-up transient from zero, with the bench's common modes ramped with the supplies, and the start deck and its nodesets are gone (note "Lane start: a power-up transient from zero").
