# Leaf schematics drawn by hand

Fifteen of the seventeen first-cut leaf schematics were written by generator scripts as rows of devices joined only by net labels, and the other two were written the same way by hand. None of them was a drawing. Every leaf cell is now drawn in xschem as a designer draws it: differential pairs side by side, tails below, loads above, wires from pin to pin, port pins at the ports, labels only for supplies and long nets, and the sizing reasons beside the devices. The generators (tools/schgen) and their test are gone. Repeated pieces are drawn once as sub-schematics with their own symbols: the two demux latches, and the level and trim bits of the idac.

## Check

Each cell was redrawn first with its circuit unchanged and compared by netgen with its netlist before the redraw (tests/compare_redraw.tcl, every property exact, npn13G2 Nx included). All seventeen matched at that step. Nine cells were then changed by the repairs of this revision (bias, c2c, clk_rx, cml_latch, ctle, div2, idac, vga_dac, cmos_div2), so their netlists before the redraw no longer apply and were dropped from tests/cases/redraw. The other eight (cmos_demux2, cmos_flop, demux2, demux2_2g, dfe_core, err_retime, rx_term, vga) kept their references, and tests/test_redraw.py compares them on every run, together with a changed size, a moved connection and a missing netlist that must each fail. The reference of dfe_core was dropped later, when its pairs were split into units with dummies and wire estimates (note "dfe_core floorplan").

## Slips met

- A wire end that misses a pin by one grid step leaves an open net that xschem names netN. Netgen catches it as a mismatch.
- Labels on internal nets keep the names that benches probe (for example `v(xdfe.xerre.lc)`), so a redraw must keep them.
- A few coordinate fixes were made with sed during the redraws of bias, ctle, dfe_core and demux2; each file was then finished with the editor and compared again.
