# c2c: saturated input pair, and the new level plan

The review found every c2c input pair saturated at every corner (finding V4): the pair's
bases sat at 1.41 to 1.61 V and its collectors at 0.93 to 1.22 V, so the base-collector
junction was 0.47 to 0.68 V forward. The `pc` sink had 0.16 V across it at slow and cold.

## Cause

The bases were set by an emitter follower and a fixed resistive shift from the input, which
sits near vcc - 0.2 V. They moved with vcc and with one Vbe, 0.26 V from cold to fast. The
collectors (x1, x2) were held near vdd by the PMOS common-gate stage and moved far less. A
uniform extra shift cannot close that gap. Dropping the bases by another Vbe leaves the NMOS
tail below ground, and a shift small enough for the tail at cold (0.3 V at the clock
crossing) still leaves 0.57 V forward at fast.

## Fix

- The level shift is now a divider from each follower to one shared diode (QD), RH 24 um
  and RG 40 um of 1 um rppd. The bases sit a Vbe plus a fixed share of the follower-to-diode
  drop above ground, so they track the pair's own Vbe instead of vcc. The current sinks
  (QS1, QS2, RS1, RS2) are gone, and vbn is no longer used in the cell.
- The shared diode node is a virtual ground for the differential signal, which the divider
  attenuates to about 0.62. A 4.5 um cap_cmim across each RH keeps the edges fast.
- MR is 1.5/0.13 um instead of 0.25/0.2 um, which lifts pc by about 0.4 V and x with it.
  The pc sink now has 0.46 V or more.
- MC1 and MC2 are 6 um with 4 fingers, so x moves less with their current. x now rises above
  vdd (to about 1.4 V at fast), so each sits in its own well tied to its source.
- RT is 13 um instead of 15 um, to keep the top current, and so the o swing, at the old
  value with x higher.
- MAN and MBN are 0.88 um instead of 1 um, which centres the first inverters' threshold on
  the o swing. With ck2 from div2, the clock duty cycle moves about 7.7 points per 0.1 um of
  this width at slow and cold (41.4 and 46.4 % at 0.8 um, 49.1 and 54.2 % at 0.9 um), and
  2.4 points at tt. The o nodes do not settle within a 250 ps half period at slow and cold,
  which is why the margin is thin.

## Results

Figures from `benches/c2c.sp` (the c2c behind div2 for the clock and behind demux2_2g for
data, with the bias cell), run with `signoff sim build/c2c/try.toml c2c --corner C`.

| corner | duty % | delay rise/fall ps | largest Vbc V | tail min V | pc min V | vcc mA | vdd mA |
|---|---|---|---|---|---|---|---|
| tt | 50.8 | 215/214 | 0.19 | 0.47 | 0.59 | 0.47 | 0.16 |
| slow | 47.9 | 282/265 | 0.19 | 0.49 | 0.51 | 0.41 | 0.14 |
| cold | 52.8 | 273/282 | 0.15 | 0.35 | 0.46 | 0.39 | 0.13 |
| fast | 51.5 | 162/166 | 0.20 | 0.51 | 0.68 | 0.55 | 0.18 |

At tt one c2c draws 0.47 mA from vcc, against 0.49 mA for the first version in its old
bench, so eleven draw about 5.2 mA. That is still over the 3.3 mA budget, an open item.

## Dead ends

- An NMOS input pair (no junction to saturate) did not switch fully with the 0.2 V input,
  and the o nodes swung only 0.38 to 0.70 V at tt.
- Weak cross-coupled inverters between a and b (0.5 and 0.8 um) latched at cold.
- A wider first inverter (2 um n device) moved the clock duty cycle to 75 % at cold.

## Operating point of the bench

The bench's operating point failed at some corners until four things were done: a
`.nodeset` on vbn and vgn for the bias loop, `.ic` on the demux2_2g latch outputs, `.ic`
holding the c2c outputs low, and a clock source for demux2_2g in place of a div2 in reset,
whose nearly balanced output left the latches undecided. The data outputs are loaded by
lumped capacitance, as in rx_lane, because the CMOS tree stage (cmos_demux2) behind them also
stopped the operating point. With the first c2c version the deck converged without the
holds on the c2c outputs, so the new cell is the harder start.
