# Divider tails without a DC path under reset

In `div2` the reset switch (Mmt, Mst, sg13_lv_nmos on `rstn`) sits between each latch tail resistor and ground. With `rstn` low the switch is off, and the tail emitter, the tail resistor and the node between them are joined to the rest of the circuit only through reverse-biased or zero-current junctions. The operating point of any deck with `rstn` low then depended on gmin, and the first lane could pass it only with `.option rshunt`.

We put a 48 k rppd (0.5 by 92 um, the same device as the state bleeds Rbm and Rbs) from each switch drain to ground (Rmr, Rsr). Under reset the tail then carries a few microamps instead of nothing. That is far too little for the latch to regenerate, so the state is still set by the 50 uA bleeds on `m_n` and `s_n`, and the reset still holds both dividers in the same state and releases them on the same `rstn` edge. In normal operation the bleed sits across a 10 um switch that is on and takes well under 1% of the tail current. The demux bench still gives 0 errors, with 46 ps of margin at tt and 44 ps at cold.

The operating point of the `clock` bench (rx_dfe and rx_demux with `rstn` at 0 V) converges without rshunt at tt, cold, slow and fast. At tt the master tail emitter sits at 0.235 V under reset, so the bleed carries 5 uA.

    signoff sim build/clock/try.toml clock --corner tt --at rst=0 --out build/clock/rst0-tt
