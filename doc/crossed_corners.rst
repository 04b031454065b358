Crossed corners
===============

The locked corners move every model card in one direction: slow puts ss MOS, wcs HBT and wcs
resistors and capacitors at 105 C with both supplies 5% low, cold does the same at -10 C, and
fast puts ff and bcs at -10 C with both supplies 5% high. The specification allows any
combination of the process corners, -10 to 105 C and each supply 5% either way, so we ran each
block's shortest bench once at four crossings that no locked corner reaches. These runs are
outside CI. They use the schematics of commit 0532be8 and the configuration
``sweeps/crossed.toml``, which includes ``signoff/lane.toml`` with its rows and adds the four
corners below. The configuration sits outside ``signoff/`` because the specification has CI run
every configuration there.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - HBT
     - res, cap
     - temp
     - vdd, vcc
   * - fast_hot_low
     - ff
     - bcs
     - bcs
     - 105 C
     - 1.14 V, 2.375 V
   * - slow_cold_high
     - ss
     - wcs
     - wcs
     - -10 C
     - 1.26 V, 2.625 V
   * - slow_rc_fast
     - ss
     - wcs
     - bcs
     - 105 C
     - 1.14 V, 2.375 V
   * - fast_rc_slow
     - ff
     - bcs
     - wcs
     - -10 C
     - 1.26 V, 2.625 V

We chose them for these reasons:

- fast_hot_low takes the fast process to the other ends of temperature and supply. It has the
  lowest Vbe, the largest MOS leakage and the least supply for the fastest devices, and no
  locked corner puts the fast process at 105 C.
- slow_cold_high is how we treat slow process at cold. The locked cold corner is already ss at
  -10 C with both supplies low, which is the headroom case, so we keep the process and
  temperature and raise both supplies. This puts the highest Vbe beside the highest supplies,
  which bounds the largest Vce and sg13_lv terminal voltages on the slow process.
- slow_rc_fast and fast_rc_slow cross the passives against the transistors. The bias reference
  sets its current through rppd, so bcs resistors (rppd 10% low) give about 10% more tail
  current and wcs resistors about 10% less. The CML swing (current times load) stays near its
  value, but the current density and the RC time constants of the loads now move against the
  transistors. slow_rc_fast runs the slowest devices hot and at low supply with the most
  current. fast_rc_slow runs the fastest devices cold and at high supply with the least
  current and the largest load RC, so the settling of the summer and the CTLE
  zero is limited by the loads there.

Benches
-------

``make crossed`` runs the benches below once at each crossing, three at a time, each into
``build/crossed/CORNER/BENCH``, with its log, CPU seconds and exit status beside the folder.
Every run is one ngspice thread at the default seed. The offset bench runs once without
mismatch (``--samples 0``), because its row's 20 samples are a statistic of the typical corner.
It therefore reports the trim step and whether every latch was bracketed, and not a residual
under mismatch.

.. list-table::
   :header-rows: 1

   * - block
     - bench
   * - rx_term
     - return_loss
   * - bias
     - bias
   * - vga, vga_dac
     - vga_gain
   * - ctle
     - ctle_boost, ctle_settle
   * - dfe_core, cml_latch, idac
     - dfe_timing, offset
   * - clk_rx
     - clock
   * - demux2, demux2_2g, div2, err_retime
     - demux
   * - c2c, cmos_div2
     - c2c
   * - cmos_demux2, cmos_flop and every other cell
     - oplimit (headroom), dcpath (DC paths)

These benches were not run at the crossings:

- errlatch, because it takes 27 to over 30 minutes a corner.
- lane, because its transistor run alone takes 45 to 54 CPU minutes a corner (CI run of commit 193df5d).
- model, because it characterises the whole lane (12 to 15 CPU minutes) and is no block bench.
- logic and reset, because they have no analog corner.
- ampm and ctle_headroom, because they are longer benches of blocks that vga_gain,
  ctle_boost and oplimit already cover.

Results
-------

Every figure is from the schematic, printed by ``signoff sim`` with the configuration above.
The first round ran on commit 0532be8. A second round on commit 61d9362, whose circuits are
those of 0532be8, ran the fourteen runs that the first had not made, the five that had timed
out, and ``dfe_timing`` at fast_hot_low again, because that deck now starts every switching pair
of ``dfe_core`` at its pair's mean temperature (note "dfe_timing: the marginal bit"); all four
``dfe_timing`` columns, the slow_rc_fast oplimit column and every cell that read "not run" come
from the second round. The run of each cell is ``build/crossed/CORNER/BENCH``. ``signoff sim
--corner`` judges every row at the corner that it is given, so the rows that the specification
sets at slow alone (``dfe_timing``) are held to the same bound here. A run that gave no figure
is written as such and is never a pass.

A third round ran after ``dfe_core`` was split into units with dummies and wire estimates and the
error latch's track pair went to two devices a side (commit ccd3600, whose circuits are those
of the lane runs in note "Room in the h1 loop: the error latch's track pair"). It ran the
benches that include those cells: ``dfe_timing``, ``offset``, ``clock`` and ``dcpath`` at
every crossing, and ``oplimit`` at fast_hot_low and slow_rc_fast, into
``build/crossed2/CORNER/BENCH`` with the same configuration and flags, two to four at a time
beside the four lane runs of that note. Their rows above (the DFE loop, data-latch and summer
headroom, dfe_core Vce and Vbc, offset, clk_rx, clock amplitude and cell operating points, and
the three oplimit rows at those two crossings) carry the third round's figures. oplimit at
slow_cold_high and fast_rc_slow was not rerun, so those two columns are still the second
round's, on the old cells.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - fast_hot_low
     - slow_cold_high
     - slow_rc_fast
     - fast_rc_slow
   * - return loss to 8 GHz, dB
     - at least 8
     - 12.71
     - 10.98
     - 12.64
     - 11.03
   * - bias settling after a 1 ns supply ramp, ns
     - own: at most 10
     - 6.67
     - 6.99
     - 7.52
     - 6.44
   * - vcc less vterm, V
     - own: 0.78 to 0.82
     - 0.789
     - 0.804
     - 0.808
     - 0.791
   * - cell operating points that fail without rshunt
     - own: 0
     - 0
     - 0
     - 0
     - 0
   * - VGA gain range, dB; non-monotonic steps; codes
     - at least 16; 0; at least 32
     - 16.81; 0; 64
     - 17.43; 0; 64
     - 17.07; 0; 64
     - 17.01; 0; 64
   * - CTLE boost at 8 GHz, code 0 to 7, dB; non-monotonic steps
     - own: 0 steps
     - 1.69 to 9.98; 0
     - 1.82 to 10.33; 0
     - 1.47 to 8.77; 0
     - 2.04 to 11.88; 0
   * - CTLE mute rejection, dB
     - own: at least 40
     - 45.5
     - 50.0
     - 58.5
     - 47.9
   * - CTLE settling after a code change, worst, ns
     - own: at most 16
     - 1.75
     - 2.00
     - 1.75
     - 1.63
   * - CTLE settling after power-up, ns
     - own: at most 8
     - 6.38
     - 7.13
     - 7.00
     - 6.38
   * - DFE loop slack (h1 full scale), ps
     - at least 10 (at slow in the specification)
     - 29.47
     - 20.00
     - 21.26
     - 26.77
   * - data-latch tail Vce at the clock crossing, V
     - own: at least 0.3
     - 0.574
     - 0.607
     - 0.511
     - 0.660
   * - summer tail Vce, V; dfe_core largest Vce, V
     - own: at least 0.3; at most 1.6
     - 0.989; 1.275
     - 1.129; 1.459
     - 0.960; 1.295
     - 1.151; 1.441
   * - dfe_core largest forward Vbc, V
     - own: at most 0.4
     - 0.291
     - 0.290
     - 0.294
     - 0.293
   * - offset without mismatch: trim step, mV; latches not bracketed
     -
     - 0.95; 0
     - 1.02; 0
     - 1.15; 0
     - 0.84; 0
   * - clk_rx tail Vce; div2 tail Vce, V
     - own: at least 0.3
     - 0.559; 0.594
     - 0.598; 0.621
     - 0.497; 0.537
     - 0.646; 0.669
   * - clk_rx forward Vbc, first and second pair, V
     - own: at most 0.4
     - 0.200; 0.227
     - 0.210; 0.237
     - 0.187; 0.223
     - 0.214; 0.230
   * - clock amplitude per side at the latches, mV
     - own: at least 80
     - 94.4
     - 95.3
     - 85.5
     - 97.5
   * - 4 GHz demux sampling margin, ps; bit errors
     - own: at least 25; 0
     - 47.3; 0
     - 43.7; 0
     - 43.3; 0
     - 47.4; 0
   * - 2 GHz clock duty after c2c, %; delay, ps
     - own: 45 to 55
     - 48.1; 195
     - **56.0, missed**; 228
     - 48.2; 264
     - 51.4; 181
   * - largest sg13_lv terminal voltage, lane in parts, V
     - own: at most 1.32
     - 1.215
     - no figure: the back part finds no operating point
     - 1.237
     - **1.347, missed**
   * - largest npn13G2 Vce, V
     - own: at most 1.6
     - 1.413
     - no figure
     - 1.366
     - 1.569
   * - largest npn13G2 forward Vbc, V
     - own: at most 0.4
     - 0.356
     - no figure
     - 0.331
     - 0.376

Failures and missed rows
------------------------

- c2c at slow_cold_high misses ``c2c_clock_duty``: the 2 GHz clock after its CML-to-CMOS
  converter has a duty cycle of 56.0% against 45 to 55% (rising delay 228 ps, falling 252 ps).
  The locked corners give 47.9 to 52.9%, and the other crossings 48.1 to 51.4%. It is listed in
  the pending list (``crossed-c2c-duty``) and not mended here.
- oplimit at fast_rc_slow misses ``oplimit_lv``: 1.347 V against 1.32 V, on the clocked nodes of
  ``cmos_demux2`` (``xtree.xs2a.xmbt3n`` drain to bulk and its neighbours, ``cmos_s1``
  transient at 1.405 ns). This is the overshoot already pending at the locked fast corner
  (1.349 V), and the crossing gives about the same figure.
- oplimit at slow_cold_high gives no figure: the part ``back_s2`` (the demux, err_retime, div2
  and the eleven c2c with ``rstn`` low, beside the bias cell and clk_rx) finds no operating
  point. Dynamic gmin, true gmin and source stepping fail, and the transient operating point
  ends in "timestep too small" with NaN on every node after 263 CPU s. We cut the part down by
  hand (build/nan): the bias cell alone already meets "The temperature limiting function
  received NaN" in its first Newton iterate at this corner, and dynamic gmin stepping gets past
  it; the part without the c2c converges by true gmin stepping, and the bias cell with the
  eleven c2c alone, their inputs held at CML levels, converges by dynamic gmin stepping. Only
  the demux and the c2c together fail. That is the pattern of known parts that converge alone
  and not together, since ngspice steps gmin and sources over the whole circuit; splitting
  ``back_s2`` into a demux part and a c2c part is the bench change to make. Whether the lane
  itself starts at this crossing is not known, because its run was not made here.
- The first round's five time-outs (dfe_timing at three crossings and oplimit at slow_cold_high
  and slow_rc_fast) all ran to the end in the second round, which had the machine to itself.

Every other figure meets its row. Among the crossings, slow_rc_fast gives the lowest clock
amplitude (85.5 mV, against 80 mV), the lowest clk_rx tail Vce (0.497 V), the lowest
data-latch tail Vce (0.511 V in the third round) and, in the second round on the old cells,
the lowest DFE loop slack (18.8 ps); in the third round the lowest loop slack is 20.0 ps at
slow_cold_high, against 11.1 ps at the locked slow corner. fast_hot_low gives the lowest CTLE mute rejection (45.5 dB, against 50.4 to
51.9 dB at the locked corners) and a VGA range of 16.81 dB, close to the 16.89 dB of slow.

CPU time
--------

In the first round the 34 runs that ended took 9338 CPU s (155.6 minutes) by ``/usr/bin/time``
on the signoff command; the two oplimit time-outs count less than they used, because the
ngspice that the time-out stopped is not included. The twenty runs of the second round took
4051 CPU s (67.5 minutes), three at a time beside one lane run and the hand runs of the trace above; the longest were
dfe_timing at slow_rc_fast (756 s) and the oplimit run at slow_cold_high that found no
operating point (429 s). The eighteen runs of the third round took 2984 CPU s (49.7 minutes); the
longest was ``dfe_timing`` at slow_cold_high (599 s).
