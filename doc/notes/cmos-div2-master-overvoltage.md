# cmos_div2 nodes above the supply at the clock edges

The `oplimit` bench found the master node of `cmos_div2` (`f_m1`, netlisted as `net1`) at 1.3205 V at tt and 1.3933 V at fast. Both are over the 1.32 V limit for any two terminals of an sg13_lv device, and the worst pair was the drain to bulk of XMFT1N. The 500 MHz and 250 MHz dividers reached nearly the same peak as the 1 GHz one, so the cause is in the cell.

## Cause

We reproduced the bench figures exactly with a hand deck of the clock tree, driven as in the lane. The first divider is driven by the c2c's last two inverters from an 80 ps edge, each divider clocks the next, and the tree, the error flops and the lumped clock loads of `rx_lane` hang on the outputs. The deck is `build/cmosdiv/div.sp`, run with `build/cmosdiv/run.sh VARIANT CORNER RSTN`. `pairs.py` there gives the worst terminal pair of every cmos_div2 device and `delay.py` the reset, first edge, division and clock-to-q.

While the master holds, `f_m1` is kept only by a 0.15 um feedback gate and a 0.15 um inverter. Three kicks reach it:

- When ck rises, the 1 um PMOS of the input gate (XMFT1P) turns off with `f_m1` high and dumps its channel charge on the node. At tt, `f_m1` rose by 0.16 V in 40 ps.
- At the same edge the slave gate opens and `f_s1` discharges into `f_m2`, which jumps by about 0.19 V. `f_m2` couples back into `f_m1` through the gate-channel capacitance of XMFG1NA, which is on.
- At the falling clock edge, ckb rises and makes ck overshoot through the buffer, and both push `f_m1` up before the input gate opens.

Other nodes of the first divider are kicked the same way by the sharp clock edges: ck and ckb reach 1.343 V and 1.339 V at fast through the gate-drain capacitance of the clock buffer, and `f_s1` and qn reach about 1.32 V. The clk input itself reaches 1.327 V at fast. That overshoot is made by the c2c output stage at its own falling edge, so it is outside the cell, but it sits on the gate of XMK1N and XMK1P.

## Attempts

The figure is the highest node voltage of any cmos_div2 instance in the hand deck with `rstn` high (1 GHz divider unless noted). The baseline tt figure is also the bench's.

| Attempt | Change from the original cell | fast | tt | Slow corner | Kept |
|---|---|---|---|---|---|
| 0 | none | 1.3933 V (`f_m1`) | 1.3205 V (`f_m1`) | divides | |
| 1 | XMFT1P 1 um to 0.5 um | 1.3554 V (`f_m1`) | not run | not run | yes |
| 2 | attempt 1 and feedback PMOS (XMFT2P, XMFI2P) 0.15 um to 0.3 um | 1.3372 V (`f_m1`) | not run | divides | yes |
| 3 | feedback PMOS 0.6 um | 1.3459 V (`f_m1`, falling edge) | not run | not run | no |
| 4 | attempt 2 and an NMOS capacitor on `f_m1` | 1.3414 V (ck), `f_m1` 1.288 V | 1.2857 V (pair, bench) | divides | yes, final |
| 5 | attempt 4 and NMOS capacitors on ck and ckb | 1.3164 V (ckb), but `f_m1` at -0.077 V | not run | not run | no |
| 6 | attempt 5 and a PMOS capacitor on `f_m1` | 1.3267 V (pair on clk) | not run | fails | no |
| 7 | attempt 6 and NMOS capacitors on qn, `f_s1` and clk | 1.3140 V (pair) | 1.2755 V (pair, bench) | fails | no |

Attempt 7 met the limit at fast and tt in the bench. It was dropped because the capacitors on ck, ckb and `f_m1` slow the toggle loop: at the slow corner the clock-to-q of the 1 GHz divider grew from 347 ps to about 470 ps and the divider skipped toggles. Attempt 4 with only the PMOS capacitor added also failed at slow, since that capacitor is inverted while `f_m1` is low and loads the rising write through the 0.5 um gate.

The fix therefore still fails the limit at fast. None of the attempts that kept the divider working at the slow corner brought the cell under 1.32 V at fast. The best working cell (attempt 4) removes the `f_m1` overshoot but leaves the clock buffer kicks of the first divider over the limit (see Figures).

## Fix in the cell

| Device | Change | Reason |
|---|---|---|
| XMFT1P | 1 um to 0.5 um | half the channel charge on `f_m1` |
| XMFT2P, XMFI2P | 0.15 um to 0.3 um | the feedback drains a kick on `f_m1` back to vdd |
| XMC1 | new NMOS 1 by 0.5 um, gate on `f_m1` | inverted, and at full value, only while `f_m1` is high |

The divider still toggles on every rising clock edge, holds its outputs low while `rstn` is low and makes ck1g rise on the first rising edge of clk2g after release. Its clock-to-q is within 5 ps of the original:

| Corner | Original | Fixed |
|---|---|---|
| tt | 253.2 ps | 254.0 ps |
| slow | 346.7 ps | 350.7 ps |
| cold | 339.8 ps | 344.8 ps |
| fast | 181.8 ps | 182.1 ps |

These are the mean delays from the rising clk2g edge to the edge of ck1g in the hand deck (fast with `rstn` high, the others with `rstn` released at 1.08 ns). At every corner ck1g, ck500m and clk250 stayed within 2 mV of ground under reset and ck1g rose on the first rising clk2g edge after release.

## Figures

Worst terminal pair from the `oplimit` bench (`max_lv_v` over all blocks, and over the cmos_div2 devices alone):

| Corner | max_lv_v | Set by | cmos_div2 worst | cmos_div2 device | cmos_div2 before |
|---|---|---|---|---|---|
| tt | 1.2878 V | xtree.xs1.xmct3n (cmos_demux2), d-b | 1.2857 V | xclktree.xdiv1g.xmk1n, g-s (clk input) | 1.3205 V |
| fast | 1.3486 V | xtree.xs2a.xmbt3n (cmos_demux2), d-b | 1.3428 V | xclktree.xdiv1g.xmft1p, d-b (`f_m1` at -0.083 V) | 1.3933 V |

At fast, the next pairs of the first divider are ck (1.3414 V) and ckb (1.3394 V). The 500 MHz divider now peaks at 1.3252 V and the 250 MHz divider at 1.3103 V.

    signoff sim build/cmosdiv/try.toml oplimit --corner tt --out build/cmosdiv/op-tt
    signoff sim build/cmosdiv/try.toml oplimit --corner fast --out build/cmosdiv/op-fast

## Left open

The remaining pairs are the buffer kicks on ck and ckb of the first divider, which sees the sharpest clock edge. Capacitors on ck and ckb cure them but cost the slow corner its loop margin, so that cure needs a faster toggle loop first, for example a stronger qn inverter or a master write path that does not pass through the smaller input gate.
