# Offset bench without an operating point

The offset bench first swept a DC current between the summer inputs with the clock held static, so that one phase tracks while the other holds. With mismatch the operating point failed in about one sample in three. The holding latches are bistable, and the zeroed h1 and `dlev` outputs leave their cascode emitters with no current. Gmin stepping, source stepping and the transient operating point all gave up, and a failed point left the measures empty. A nodeset on the latch outputs and larger iteration limits made it worse.

The bench now starts every pass from power-up (`uic` with the supplies ramped over 1 ns), waits for the bias lines, and ramps the sweep current up and then down. The offset is the mean of the summer input voltages at the two zero crossings of the latch output, which cancels the delay of summer and latch.

The first version of this bench also gave every node a 1 Gohm shunt and took `vbn` and `vgn` from replicas, the `vgn` one run at 2 mA so that the 8 pF of DAC gates settled within 1 ns. Both are gone. The idac now keeps every output conducting at code 0 (idac-code-zero-bleed.md), and the bias comes from the bias cell, instanced as in rx_lane. That cell is slower to start: in a power-up transient at tt with 8 pF on `vgn` (build/dfe/optest/bs.sp), `vbn` reaches 0.68 V at 5 ns and settles at 0.945 V by 8 ns, and `vgn` settles at 0.50 V by 10 ns. So the sweep now starts at 10 ns instead of 5 ns, and each pass runs 15 ns.

With these changes 20 mismatch samples at tt took about one CPU minute each. The worst residual after trim was 5.96 mV (sample 17), against 8 mV allowed. In that sample the even data latch starts 46.7 mV off, beyond the reach of its trim at about 1.3 mV a code, so it stops at code -32 with 5.96 mV left. Every other latch in the 20 samples was bracketed, and their residuals were at most 0.7 mV.

Shown by (the first with the shunt and replicas, the second with the bias cell):

    signoff sim signoff/lane.toml offset --corner tt --samples 3 -j 1 --out build/dfe/sim2
    signoff sim build/dfe/try.toml offset --corner tt --samples 20 -j 1 --out build/dfe/offset-tt
