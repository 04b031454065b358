# dfe_core floorplan

xschem/dfe_core.sch holds the split cell described here. It was first drawn on a branch that did not survive a move to a new machine, and was drawn again from this note once the error latch's track pair at two devices a side had given the loop room for it (note "Room in the h1 loop: the error latch's track pair").

`dfe_core` is drawn as one row, mirrored about its centre line: even summer, even data latch, odd data latch, odd summer. Each latch sits beside the summer that feeds it, so the summer-to-latch wires are short and local. The two h1 routes cross in the middle, each passing over the other phase's latch to reach the far summer. The error latches (`cml_latch` in `rx_dfe`) are placed beyond the outer ends of the row, one beside each summer.

The schematic carries the wire estimates that this floorplan implies, so that the layout can be checked against them at extraction.

## Blocks and rows

Every pair is split into Nx=1 units, two a side, and each row is laid out with its quads in ABBA order and one dummy at either end. The kit's npn13G2 cell is 6.7 um by 7.1 um, and we assume a unit pitch of 7.5 um along a row.

| row (even half) | units, in order | length |
|---|---|---|
| summer | dummy, main quad (Q1 Q4 Q2 Q3), h1 quad (Q7 Q6 Q42 Q41), dummy | 75 um |
| latch | dummy, track quad (Q13 Q12 Q38 Q37), hold quad (Q15 Q14 Q36 Q35), dummy | 75 um |
| clock | dummy, clock quad (Q10 Q9 Q40 Q39), dummy | 45 um |

In each quad the first and last units form one side of the pair (for example Q13 and Q37 on `sum_en`) and the middle two the other side. The odd half is the mirror image, with the units named in the schematic's texts (Q32 with Q43 and so on).

Within the summer row the h1 quad is placed at the inner end, next to the latches, to shorten the crossing. Within the latch row the track quad faces the summer and the hold quad faces the centre. Both quads of a row share their collector buses (`sum_ep` and `sum_en`, or `de_p` and `de_n`), which run along the row in Metal3.

Loads (R4 and R5, R7 to R9) sit above their rows and tails below them: Q5 with R3 under the summer row, Q11 with R6 under the clock row. The clock row sits under the latch row. The trim pair (Q16, Q17) and the h1 cascode (Q8) are single devices outside the rows, the trim pair beside the latch loads and the cascode under the h1 quad.

## Dummies

Each of the six rows ends in a dummy at both ends, twelve in all (Q51 to Q62). Every terminal of a dummy (collector, base, emitter and substrate) is tied to `vss`, so no dummy sits on a signal node and none is counted in a node's load. They are drawn in their own group under each half of the schematic.

## Current density

Splitting a Nx=1 device into two Nx=1 units halves the current density. We kept the latch current and accepted the lower fT instead of doubling the current (and halving the loads) to hold the density.

| pair | current a unit | fT of a unit (tt, Vce 1.2 V) |
|---|---|---|
| latch track, hold and clock | 1.25 mA when switched | about 325 GHz |
| same pairs before the split | 2.5 mA | about 350 GHz (the peak is 352 GHz at 2.6 mA) |
| h1, full scale | about 0.3 mA | about 190 GHz |
| summer main pair (unchanged) | 0.75 mA at balance | about 280 GHz |

The fT figures come from an AC run of one npn13G2 at hbt_typ (build/t5-scratch/ft.sp).

## h1 crossing

Each latch output reaches the far summer's h1 quad over about 110 um, from the inner edge of its latch, over the other latch, into the inner end of the far summer. We assume Metal3 tracks 0.5 um wide, the two wires of a pair side by side and the two pairs on parallel tracks over both latches with a `vss` track between them. Where one pair has to pass the other to drop into its summer, it jumps in Metal4. The drops to the device rows are in Metal2.

The capacitance is taken as 0.15 fF/um for such a wire with its neighbours. The kit's extraction rules for Magic give about 0.07 fF/um to substrate alone (12 aF/um² over the area and 31 aF/um on each edge), and the rest is coupling. The resistance is 88 mohm/sq (103 mohm/sq at the high corner) plus vias.

## Clock entry and supplies

The clock (`ckp`, `ckn`) comes up from `clk_rx` below the cell at the centre line. It splits there into two equal branches of about 20 um to the two clock rows, which sit under the inner ends of their latch rows. The clock wires are in Metal2 and pass the h1 tracks only at right angles, never beside them.

`vcc` runs as a Metal5 strap along the top edge over the load resistors, and `vss` as a Metal5 strap along the bottom edge under the tails. Both straps are continuous over the whole row, with vias down at every load and tail. The dummies and the substrate ties connect to the `vss` strap.

## Wire estimates

| node | elements | route | estimate |
|---|---|---|---|
| h1 routes (`de_p`, `de_n`, `do_p`, `do_n` to their far ends) | RW1 to RW4, CW19 to CW26 | 110 um, Metal3, 0.5 um | 20 ohm with 8 fF at each end |
| latch output buses | CW3, CW4, CW12, CW13 | 60 um along the latch row | 10 fF |
| summer outputs to the error latches (in `rx_dfe`) | rwire_*, xwire_* | 50 um, Metal3, 0.5 um | 9 ohm with 3.75 fF at each end |
| summer outputs in the cell | CW1, CW2, CW10, CW11 | | 30 fF (unchanged) |
| emitter and tail nodes | CW5 to CW9, CW14 to CW18 | | 3 to 5 fF (unchanged) |

The resistors are ideal, marked as wire estimates. The latch outputs now carry 26 fF of wire each (10 fF of bus and 16 fF of route), against the single 20 fF that stood for the whole crossing before.

Every estimate scales with the parameter `wire_scale` (default 1). `rx_dfe` takes it on its `.subckt` line and passes it to `xcore`, so a what-if run sets `wire_scale=2` on the `rx_dfe` instance without editing either cell. Note that xschem writes no parameters on the `.subckt` line of a top cell, so `dfe_core` declares the default as `.param wire_scale=1` inside its body (a code block on the schematic). ngspice takes a `.param` inside a subcircuit as that subcircuit's default, as it does for the kit's `cparasitic`.

## Loop timing

With the error latch at four devices a side, the split and the estimates cost 5.6 ps of `dfe_timing` slack at tt (28.59 to 23.01 ps) and 6.3 ps at slow (12.86 to 6.53 ps), and the 10 ps row was missed (note "dfe_core loop timing after the split and the wire estimates"). With the error latch at two a side, the split cell gives 11.07 ps at slow (transparent path, against 16.85 ps for the single-device cell) and 26.13 ps at tt, and its marginal bits 20.04 and 20.12 ps at slow (`dfe_timing` on the drawn cell, build/split/slow and build/split/tt).
