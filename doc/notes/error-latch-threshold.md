# Error latch threshold from dlev

The error latch decides whether the summer output is above the data level `dlev`. In the first lane `dlev` was a steady current into `qp` through a cascode. It set the threshold while the latch tracked, but it also stayed on while the latch held, so a held one was smaller than a held zero (+127 mV against -281 mV at `dlev` 32, fast), and near full code a one was barely held.

## Clocked threshold current

The `dlev` current now passes through its own clock pair. Q18 (base `ckt`) conducts it while the latch tracks, and Q19 (base `ckh`) while it holds. In hold the current comes from `top` through the diode Q21, so the drop on R6 is the same in both phases and the held levels are symmetric.

We first took Q18's collector straight to `qp`. Two things went wrong:

- Q18 and Q19 sat with their emitters near 0.8 V and their collectors near VCC - 0.1 V, 1.60 V Vce at tt and full code (build/dac/idac_op.sp), which is at the npn13G2 limit and over it at fast.
- At the clock edge the `dlev` current left `qp` before the track pair's own current had decayed, so `qp` rose first and the hold pair latched a one. At code 32 (tt) every input down to 74 mV was decided as one, against a static threshold of 86 mV.

Q18's collector now goes to `eb`, the emitter node of the `qp` half of the track pair. The current then flows through that half, the static threshold is set mainly by R3 (100 mV per mA at tt, against 135 mV per mA into `qp`), and Q18 works at 0.6 V Vce. The edge still lets `dlev` go slightly ahead of the track current, so the dynamic threshold is about two thirds of the static one.

Q18's collector adds clock-coupled capacitance to `eb` only. With nothing on `ea` the threshold at code 0 was 3.8 mV (tt). Q22, a copy of Q18 with its collector on `ea` and its emitter on `ckh`, balances it. It never conducts, because its base-emitter voltage is at most the clock swing. With it the threshold at code 0 is 1.0 mV.

## Memory

The latch does not fully forget its previous decision during the 62.5 ps of tracking. After a sure zero its threshold is about 2.7 mV higher than after a sure one (tt, code 0). The errlatch bench therefore ramps every code twice, once between sure zeros and once between sure ones, and takes the mean.

## Figures

From benches/errlatch.sp (clock through `clk_rx` from 50 ohm, data from the summer's 150 ohm, `dlev` from `idac`, output into `err_retime`), codes 0 to 63 in steps of 8:

| figure | tt | slow | cold | fast |
|---|---|---|---|---|
| threshold at code 0 (mV) | 1.38 | 0.65 | 1.24 | 1.30 |
| slope (mV per code) | 1.12 | 0.92 | 0.92 | 1.30 |
| largest deviation from the line (mV) | 2.95 | 1.51 | 2.13 | 3.77 |
| non-monotonic steps | 0 | 0 | 0 | 0 |
| memory (mV) | 2.95 | 3.18 | 2.79 | 2.86 |
| smallest held one / zero (mV) | 184 / 181 | 137 / 132 | 162 / 159 | 207 / 203 |
| err_retime need (mV) | 111 | 139 | 99 | 97 |

Headroom in the same runs: Q3 keeps at least 0.37 V collector to emitter (cold; 0.53 V tt, 0.53 V slow, 0.59 V fast), Q18 at most 0.94 V Vce and 0.32 V forward base-collector (fast), and the `dlev` DAC output stays between 0.49 V (cold, full code) and 0.99 V (fast, code 0).

The threshold bends up slightly with the code (the edge takes a smaller share of a larger current), which is the whole of the deviation from the line. It is monotonic at every corner.

## Open

- Range. At 1.1 mV per code the threshold reaches only 70 mV at code 63 (tt), so the planned data level of 120 mV differential is out of reach. The static threshold was already 86 mV at code 32 in the first lane, and the clock edge now costs another third. Reaching 120 mV near mid code needs about three times the `dlev` LSB current (with the tail current of the `qp` half rising to match) or a larger R2 and R3, which would lower the track gain.
- Held level at slow. A decision 5 mV from the threshold holds only 132 mV at the end of the hold phase at slow, against the 139 mV at which err_retime's slave steers 95% of its tail; sure decisions hold 171 mV. The latch regenerates too slowly at 105 C for small overdrives, which the threshold change does not touch.
- Cold headroom of the tail. With the clock parked high, Q3's collector (`lc`) sits at 0.49 V and its base at 0.97 V at cold, 0.47 V forward base-collector, over the 0.4 V rule (build/dac/idac_op.sp). The clock high level from `clk_rx` (VCC - 1.0 V + 0.1 V) is too low for the cold Vbe. Its collector-emitter voltage at the clock crossing is still 0.37 V.
