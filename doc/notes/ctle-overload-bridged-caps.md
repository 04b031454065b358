# CTLE input pair saturated on large edges at high boost

The review (V7) found the CTLE overloading at VGA code 63 with 1000 mVppd. We built a
bench that drives the CTLE from the real VGA, termination and bias (`spice/rx_afe.spice`)
and loads it with the main pairs of both summers as drawn in `dfe_core` and 30 fF of wire
a side (`benches/ctle_headroom.sp`). It runs att 0 and 1, VGA codes 0 and 63, 200 and
1000 mVppd, CTLE codes 0 and 7 and mute off and on, and takes the largest base-collector
forward voltage and Vce of every npn13G2 and the largest voltage across every pair of
terminals of every sg13_lv device over a transient of runs and single bits.

With the first cut the input pair went 0.68 V forward at fast, 0.66 V at cold, 0.64 V at
tt and 0.53 V at slow, always at att 0, VGA code 63, 1000 mVppd and CTLE code 7. The VGA
output then steps by 0.4 V a side in about 40 ps. The boost capacitors went from each
emitter to ground, so the rising emitter charged up to 1.5 pF through the input device.
Its collector current reached about 10 mA against the 4 mA of both tails, and the
falling output reached VCC - 1.08 V at fast. With CTLE code 0 the same input gave 0.24 V.

What we tried, at fast on the worst case, by hand runs of the bench deck with edited
netlists:

| change | base-collector forward | why it was left |
|---|---|---|
| none | 0.68 V | |
| npn13G2 clamps from VCC to each output | 0.55 V | a clamp from VCC cannot act above VCC - 0.85 V |
| base shifted 0.2 V down (ideal source, to size an RC level shift) | 0.35 V with the clamps | Vce of the input pair rose to 1.73 V |
| one switch between the plates of each bit, 60u | 0.57 V | switch junctions still carry common-mode current |
| the same, 30u | 0.46 V | |
| the same, 30u, gate fed through 20 kohm | 0.27 V | the gate followed the plates to 1.45 V |

Each bit is now one sg13_lv switch between the bottom plates of its two capacitors
(30u, ng=2, the series resistance of the two grounded 60u switches it replaces). The
capacitors then carry differential current only, so one load cannot draw much more than
both tails. The switch gate is fed through 10 kohm from the code line with 50 kohm to
ground. The gate follows the plates during an edge, so the channel adds no common-mode
capacitance, and it sits at 0.83 vdd so that the 0.2 V rise of the plates on a full edge
keeps it below 1.32 V. Each plate has 20 kohm to ground, so an open bit keeps a DC path.
A fixed 5 um square capacitor between the emitters keeps code 0 near 2 dB, which the off
capacitance of the grounded switches used to set.

Two first attempts broke the sg13_lv rule and were changed. A gate resistor alone let
the gate reach 1.45 V at fast. Long nmos keepers on the plates with their gates at vdd
saw 1.39 V from gate to drain when an open plate swung 0.13 V below ground.

After the change the bench gives, over all its cases:

| corner | base-collector forward | Vce | sg13_lv | output, differential peak |
|---|---|---|---|---|
| tt | 0.26 V | 1.45 V | 1.20 V | 0.58 V |
| slow | 0.24 V | 1.31 V | 1.14 V | 0.54 V |
| cold | 0.28 V | 1.46 V | 1.14 V | 0.56 V |
| fast | 0.26 V | 1.52 V | 1.26 V | 0.62 V |

The sg13_lv figure is vdd itself at every corner, and the output CM stays within 14 mV of
VCC - 0.25 V. The boost bench still gives 1.7 to 10.5 dB at tt and 1.7 to 8.8 dB at slow,
monotonic, with over 50 dB of mute rejection at all four corners, and the AM-to-PM
spread of the ampm bench at tt went from 2.46 ps to 2.48 ps. Commands:

    signoff sim build/ctle/try.toml ctle_headroom --corner C --out build/ctle/final-head-C
    signoff sim build/ctle/try.toml ctle_boost --corner C --out build/ctle/final-boost-C
    signoff sim build/ctle/try.toml ampm --corner tt --out build/ctle/ampm-tt
    signoff sim build/ctle/try_old.toml ampm --corner tt --out build/ctle/ampm-old-tt

The last one points `ctle` at its netlist from before this round.
