# Trim cascodes over the Vce limit at fast

The trim pairs were first npn13G2 cascodes with their bases on `vcas`, the 0.56 VCC line that serves the h1 tail cascodes. That keeps the DAC outputs near 0.6 V, but the trim cascode collectors are the latch outputs near VCC - 0.1 V, and at the fast corner the devices reached 1.90 V collector to emitter. The clocked threshold pair of the error latch had the same fault, with its dummy collector on VCC at 1.92 V.

The trim pairs and the `dlev` current now use a second line, `vcas_out` at 0.74 VCC from its own divider in `clk_rx`. Their emitters, and so the DAC outputs, sit between 1.0 and 1.15 V over the corners, which is still under the 1.32 V allowed for sg13_lv. The threshold current is no longer clocked. It is a single cascode into `qp`, and the hold pair still keeps its state at the full `dlev` code (1.26 mA against a 2 mA tail).

After the change the same check gives 1.43 V as the largest npn13G2 Vce and 1.26 V across any sg13_lv device at fast.

Shown by a 1.4 ns transient of the dfe_timing deck at fast, hand run from build/dfe/hand, that writes every terminal voltage of `rx_dfe` and takes the largest v(c) - v(e) of each npn13G2:

    ngspice -b stress_fast.sp && python3 stress_eval.py stress.txt
