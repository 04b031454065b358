# Front latch of the 4 GHz stage at 0.6 mA instead of 1 mA

The front latch of `demux2` has a two-unit tail: an npn13G2 with Nx=2 on `vbn` and two rppd in parallel in its emitter. Each of the two resistors must be the unit's 200 ohm, so that the pair is 100 ohm. They were sized for 400 ohm each, the pair gave 200 ohm, and the tail ran at about 0.6 mA at tt. The latch output then swung 120 mV peak to peak instead of 200 mV and sat 0.12 V under vcc rather than 0.2 V, because the common load resistor carried less current too.

Nothing failed outright, since 120 mV still switches the next latch, so the fault showed only in the levels. We now size each resistor of an N-unit tail at 200 ohm with m=N. The other tails in the demux cells are single units and were not affected.

Shown by a probe copy of the demux bench, kept only in the run folder, that writes the front latch nodes (the common load node `xde.f_top` sat at 2.44 V at tt):

    signoff sim build/demux/dev.toml probe --corner tt --out build/demux/front_tt
