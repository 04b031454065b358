# c2c: folded stage that lost its signal or overdrove its output

The c2c input pair sits in the VCC domain with its bases near 1.4 V, so its collectors cannot
be loaded from VDD directly without driving the pair deep into saturation. We fold the
collector current into the VDD domain through a PMOS common-gate stage whose source (x1, x2)
is held just under vdd. Three first versions failed before the one in `xschem/c2c.sch`.

- Tops as 250 ohm rppd to vdd. The tops are lower in impedance than the common-gate source
  (about 500 ohm), so only a third of the tail current reached the common-gate drains. The
  delay was 147 ps rising and 259 ps falling, with the internal node never below 0.4 V.
- Tops as rppd from vcc, with an NMOS mirror as the output load. When the output node is
  high, the common-gate device has to carry less than its top current, so x rises until
  junctions conduct. The output node reached 1.85 V, far over the 1.32 V that sg13_lv
  devices may see.
- Same tops, with a symmetrical PMOS and NMOS mirror output. No node went over vdd, but the
  PMOS mirror at 0.1 mA was slow, and the delay stayed near 200 ps with 25 to 45 % duty
  cycle.

The fix keeps the tops from vcc (high impedance, so the whole tail current is folded) and
loads each common-gate drain with an rppd to vss. The drain then swings from about 0.2 V to
0.9 V, no node can go over vdd, and two inverter paths of equal load give a duty cycle within
a few percent of 50. The followers and tops now draw about 0.49 mA from vcc per c2c at tt.

Seen with hand decks in `build/cmos/hand/` (`t1.sp`, `t2.sp`, run as
`PDK=ihp-sg13g2 ngspice -b t2_tt.sp`) and checked on the final cell with
`signoff sim signoff/lane.toml c2c --corner tt --out build/cmos/sim`.
