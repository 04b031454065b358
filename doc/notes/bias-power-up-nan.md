# Bias: QPC's base-collector junction ended the lane's power-up in a NaN

With the bias cell of the settling fix, every powered-up lane transient stopped 1.3 to 2.2 ns after t=0 with "The temperature limiting function received NaN" and "timestep too small". The device that ngspice names is the last VBIC instance in the netlist, so it says nothing.

## Cause

We cut the lane down until the failure stayed: the bias cell, `rx_term` and the long channel with the PRBS source behind it fail at the same 1.31996 ns as the whole lane (trapezoidal rule, `trtol` 1, which ngspice forces once the gearbox's XSPICE devices are in). Without the data on the pads it runs clean, and so does the bias cell alone.

In that window `vbn` is still near 0.12 V, so QT (the OTA tail) and QP are off, while `vterm` is at 0.17 V. QPC's base sat directly on `ota_mirror`, a pmos diode node about 1.3 V up at that moment, so QPC's base-collector junction was more than 1 V forward into `vterm`, carried the current of the 40 um pmos diode and heated (its thermal node was at 0.7 K and rising). The data edges on the pads move `vterm`, and one Newton iterate of that junction runs away.

## Fix

A 50 kohm rppd (RQB, 0.5 by 96 um) from `ota_mirror` to QPC's base. In operation QPC's base current is under a microamp, so the drop is a few tens of millivolts and the V8 fix (QP out of saturation) stands. At power-up the junction can carry only some 25 uA.

The reduced deck then runs 3 ns clean, and the bias, `rx_term`, VGA, DAC and CTLE with the XSPICE gearbox run 4 ns clean where they failed at 1.32 ns. The bias bench still settles in 6.71 ns at tt (`signoff sim signoff/lane.toml bias --corner tt`), against 6.71 ns before.
