# cmos_div2 divided by three when fed from its own slave node

The first cmos_div2 took its data input from the slave storage node (f_s1), which is the
complement of q and saves an inverter. At 2 GHz it gave one output period of 1.5 ns
instead of 1 ns. While the master is transparent, its input gate connects f_s1 to the
master node, which holds the opposite value. The slave keeper is built from 0.15 um
devices and lost the charge-sharing fight, so f_s1 sagged to about 1.0 V and the slave
missed a toggle.

The fix takes the data input from the qn output inverter, which is strong enough to set
the master node through the input gate. With the gates and the NAND sized up at the same
time, the divider toggles every 2 GHz edge at tt and its clock-to-q delay into 30 fF fell
from 266 ps to 204 ps.

The hand deck that showed it is `build/cmos/hand/flop.sp`, run as
`PDK=ihp-sg13g2 ngspice -b flop.sp` (it prints `per`, the output period, and `tdiv`).
