# Divider clock followers over the Vce limit at fast

The 4 GHz and 2 GHz clock lines leave `div2` through emitter followers, each pulled down by a unit tail (npn13G2 on `vbn` with its 200 ohm emitter resistor). The follower output sits one Vbe under the divider latch output, so about VCC - 1.0 V. At the fast corner (VCC 2.625 V, -10 C) that put the tail collector at 1.76 V over an emitter at 0.1 V, and the tail device reached 1.66 V collector to emitter, over the 1.6 V allowed for npn13G2.

The export buffer that gives the 2 GHz clock to the c2c had the same fault in a different form. Its pair was first driven from the follower outputs, so the pair collectors near VCC sat 1.7 V over the pair emitters.

We fixed both by moving voltage off the tail devices. Each follower now feeds its tail through a 400 ohm rppd (0.2 V at 0.5 mA), and the export pair takes its inputs straight from the master latch outputs with a 400 ohm rppd between the pair emitters and its tail. The highest npn13G2 Vce in `rx_demux` at fast is now 1.49 V, and the tails still keep about 1 V at cold.

Shown by a probe copy of the demux bench, kept only in the run folder, that measures the largest v(c) - v(e) of every npn13G2 in `rx_demux`:

    signoff sim build/demux/dev.toml probe --corner fast --out build/demux/probesim
