# Device voltages of the lane, measured in four parts

The `oplimit` bench (`benches/oplimit.tcl`, measured by `measure/oplimit.py`) runs every block of the lane with its real neighbours through an operating point and a 1 ns transient (2.5 ns for the CMOS tree), and prints the largest voltage between two terminals of any sg13_lv device, the largest npn13G2 Vce and the largest forward Vbc of any npn13G2 whose base is not tied to its collector. Diode-connected devices (the bias diodes, the clock receiver's load clamps XD1 and XD2, and a few more) have Vbc of zero by wiring and are listed in the report as left out. Devices that the bench itself adds at the top level are left out too.

For the forward base-collector row it also prints the number of npn13G2 over 0.4 V (`vbc_over_count`) and the worst forward Vbc in each cell (`vbc_worst_CELL_v`). The cell is the subcircuit that holds the device, so the latches inside `demux2` report as `demux2_latch`. The devices over the limit and the worst device of each cell are listed by name in `oplimit_devices.txt` in the run folder. The back part places the lane's own clock receiver at its top level, and its devices are counted under their names in the lane (`xdfe.xclk`), so each device is counted once.

We wanted the lane in one or two decks, but it finds no operating point that way, so the bench runs it in four parts cut at the natural interfaces.

| part | blocks | fed by |
|---|---|---|
| afe | bias, rx_afe (rx_term, vga, vga_dac, ctle), CTLE output wires | 50 ohm AC-coupled data source, 200 or 1000 mVppd |
| dfe | bias, rx_dfe (clk_rx, dfe_core, error latches, idac), demux input loads | CTLE output stage at the data input, 50 ohm AC-coupled bench clock |
| back | bias, rx_demux, eleven c2c, tree input loads | dfe_core latch output stages at de, do, ee and eo, the real clk_rx driven DC-coupled at its own input common mode |
| cmos | clock tree, branch 0 tree, error flops | the c2c's last two inverters and output wire |

Four states put every setting in both values: VGA code 0 and 63, `att` 0 and 1, 200 and 1000 mVppd, h1, trims and `dlev` at 0 and at full scale (trims +31 and -32), CTLE code 0 and 7, `rstn` low and high. The afe and dfe parts run in all four. The back and CMOS parts see only `rstn`, so they run once at each level. The bench takes 3 to 4.5 CPU minutes a corner (4.5 at slow), and `dcpath` about 6 CPU seconds.

## Why four parts

What was run at tt, each an operating point without rshunt:

- The CML lane (bias, rx_afe, rx_dfe, rx_demux, eleven c2c) with the AC-coupled source and clock failed dynamic gmin, true gmin and source stepping and the transient operating point.
- bias, rx_afe, rx_dfe and rx_demux failed every method in the same way, with `rstn` low and with `rstn` high.
- The same deck with clock and data held by `.ic` at the values a running source gives at t=0 (both sides of each coupling capacitor, so the capacitors charge to their steady-state voltage) failed gmin and source stepping, and its transient operating point had not finished when we stopped it at 6 CPU minutes. A deck with DC-coupled sources at the receivers' common mode did the same (stopped at 5 minutes).
- bias, rx_afe and rx_dfe converged in 3 s with the cells as they stood early in this round. After the cell edits that followed, the same deck failed, and so did a deck of bias, rx_afe and clk_rx, while bias with rx_afe and bias with clk_rx each converge. Nodesets from the two converged parts did not help. This is the behaviour known from the first lane, where parts that converge alone fail together because ngspice steps gmin and sources for the whole circuit.

Each part above converges directly. The back part needs a defined clock at DC, which is why its clock receiver is driven DC-coupled. The cut inputs are driven by copies of the real output stages built from kit devices, sized as in the cell that drives them in the lane, so a resize there must be copied into the bench.

## Findings

The figures below come from `signoff sim build/oplimit/try.toml oplimit --corner C`, run twice at every corner near the end of this round with the same results. The limits are 1.32 V, 1.6 V and 0.4 V.

| corner | max_lv_v | set by | max_vce_v | set by | max_vbc_fwd_v | set by |
|---|---|---|---|---|---|---|
| tt | 1.321 | cmos_div2 XMFT1N, d-b | 1.456 | bias XQF | 0.353 | dfe_core XQ6 |
| slow | 1.249 | cmos_div2 XMFT1N, d-b | 1.387 | bias XQF | 0.321 | dfe_core XQ6 |
| cold | 1.263 | cmos_div2 XMK1P, d-g | 1.525 | bias XQ1 | 0.548 | cml_latch XQ3 |
| fast | 1.393 | cmos_div2 XMFT1N, d-b | 1.553 | bias XQF | 0.379 | cml_latch XQ5 |

- The master storage node of `cmos_div2` (net1, between the input gate XMFT1N/XMFT1P and the feedback gate XMFT2N/XMFT2P) is pushed above vdd at the clock edges, to 1.321 V at tt and 1.393 V at fast (vdd 1.26 V). The 500 MHz divider, clocked by the real 1 GHz divider, shows the same within 8 mV, so the bench's driver is not the cause. It breaks the 1.32 V rule at tt and fast.
- At cold the latch and clock tails are forward biased at the clock crossing: dfe_core XQ11 and XQ28 and the error latches' XQ3 at 0.55 V, clk_rx XQ6 at 0.53 V in the back part. This is finding V9, and the clock common mode was being reworked while we ran.
- Before the c2c edit of this round, every c2c input pair was 0.64 V forward at tt (finding V4). After it, the c2c is out of the five worst devices.
- The bias follower XQF sets the largest Vce at three corners, 1.553 V at fast, 47 mV under the limit. The VGA pad pair (vga XQ1, XQ2) reaches 0.386 V forward at cold with 1000 mVppd (finding V6), 14 mV under its limit.
- The DAC switches of vga_dac and idac see no more than vdd at code 0 or full scale, so findings V5 and V6 no longer show as sg13_lv voltages.

## Cells alone

The `dcpath` bench (`benches/dcpath.tcl`) runs each leaf cell alone with its inputs held through resistors at the levels of the architecture's level table (the bias and clock receiver outputs from their own operating points), at code 0 and full scale and with `rstn` low. Ports that carry DAC currents are held through 10 kohm at 0.6 V, so a cascode emitter that floats only in the whole lane (finding V5) shows in `oplimit`, whose operating points run the real idac at code 0.

Every cell converged alone in `dcpath` at all four corners (`dc_failures = 0`). An operating point that only the transient op finds is counted as failed, because a node without a DC path is then set by its capacitors. A test cell with a capacitor-only node failed the check as it should.
