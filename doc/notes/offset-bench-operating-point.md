# Offset bench without an operating point

The offset bench first swept a DC current between the summer inputs with the clock held static, so that one phase tracks while the other holds. With mismatch the operating point failed in about one sample in three. The holding latches are bistable, and the zeroed h1 and `dlev` outputs leave their cascode emitters with no current. Gmin stepping, source stepping and the transient operating point all gave up, and a failed point left the measures empty. A nodeset on the latch outputs and larger iteration limits made it worse.

The bench now starts every pass from power-up (`uic` with the supplies ramped over 1 ns), waits 4 ns for the bias lines, and ramps the sweep current up and then down. The offset is the mean of the summer input voltages at the two zero crossings of the latch output, which cancels the delay of summer and latch. Every node also gets a 1 Gohm shunt, and the vgn replica runs at 2 mA because the DAC gates put about 8 pF on that line. A sample now costs about 70 CPU seconds at tt.

Shown by:

    signoff sim signoff/lane.toml offset --corner tt --samples 3 -j 1 --out build/dfe/sim2
