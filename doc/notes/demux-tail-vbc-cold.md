# demux latches: tail source forward-biased at cold

A headroom pass over every device of demux2 and demux2_2g in `benches/demux.sp` (now loaded
by eleven real c2c cells) found one failure. At cold the tail source Qt of a latch reaches
0.44 V forward base-collector in demux2 (`xde.xbh`) and 0.43 V in demux2_2g (`xo1.xbh`),
against the 0.4 V limit. It recurs every nanosecond in steady state (2.37 ns and 2.41 ns,
measured from 2 ns to the end of the run), so it is not a start-up event. At tt, slow and
fast the largest forward base-collector voltage in these cells is 0.24 to 0.25 V.

## Cause

Qt's base is vbn, 0.98 V at cold, and its collector is the latch tail, one Vbe below the
higher clock base. The clock comes from the div2 emitter followers (c4m, c2m), whose common
mode is vcc less a load drop and a Vbe, so at cold, with the lowest vcc and the highest Vbe,
the tail sits lowest while vbn sits highest.

## Fix

Not made. `clock-common-mode.md` finds the same forward bias on the data and error latch
tails and shows that the clock level cannot remove it, since a higher clock drives the clock
pairs into saturation. The tail sources need a lower base than vbn (a larger emitter
resistor with a lower base bias, for example), which changes the bias plan for every latch,
so it is left to the lead.

A lower base made inside `demux2` and `demux2_2g` by dividing `vbn`, with smaller emitter
resistors, brought these tails to 0.37 V at cold but cost the demux margin 0.05 to 0.10 ps,
so it was not kept (attempt 4 in `latch-tail-cold-forward-bias.md`).

The pass was run with `build/c2c/hr_run.sh` (a helper in the build folder that lists every
npn13G2 and sg13_lv device of the chosen instances from the run's netlist and appends the
checks to the deck) on `signoff sim build/c2c/try.toml demux --corner cold`.
