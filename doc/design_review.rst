Design review
=============

The plan was reviewed before design work by reading, hand calculation and small stand-in
circuits, and was fixed where it failed. The table keeps each failing case with its
severity, the fix (or why there is none) and the test or run that covers it now. A row
whose cover is not built yet says so, and the item stands on the pending list
(``signoff/pending``).

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R1
     - high
     - VGA as two degenerated transconductors: at code 0 and 1000 mVppd the cancelling pair's
       transconductance is 0.97 of the main pair's, so its delay difference is amplified 28 to
       60 times (AM-to-PM fails), or the range falls to 12.4 dB with scaled degeneration.
     - Folded Gilbert gain cell with predistortion diodes and quad tails ``ia`` = Ix + k Iu,
       ``ib`` = (63 - k) Iu, Ix at least 86 Iu.
     - ``vga_gain`` prints every code's gain and the deviation from a straight line in k
       (``linearity_pct``). ``ampm`` covers code 0 at 1000 mVppd and code 63 at 200 mVppd in
       both ``att`` settings.
   * - R2
     - high
     - The main cursor moves about 23 dB over swing, channels and boost, against a 16.9 dB
       fine range, so the fine code rails and AGC never settles.
     - 10 dB ``att`` step at taps of the termination, chosen by steering the VGA input tail.
       The logic flips ``att`` and jumps to the equal-gain code when the fine code rails.
     - ``vga_gain`` prints ``att_step_db``. The logic bench runs the long channel at 200, 800
       and 1000 mVppd and the short one at 200 and 1000 mVppd: all five reach READY without
       ``railed`` (CI run of commit 66155c8). The model prints the main-cursor spread,
       28.0 dB at tt against the 26.6 dB of fine range and ``att`` step, so ``rx_ctrl`` also
       backs its error-latch target off when a pass rails with no ``att`` step left (the long
       channel at 200 mVppd ends at ``dlev`` 32), and takes a large swing on the taps below
       ``att_floor`` (note "Model against the transistors at the summer output").
   * - R3
     - high
     - A CTLE pick from gains settled at the lowest and highest boost separates the channels
       by about 1 dB, inside one code of dither.
     - Two AGC passes at the middle boost on run (111) and isolated (010) error samples. The
       gain difference measures loss at Nyquist against DC.
     - Logic bench: PICK lands on the model's best CTLE code on the long channel at 200, 800
       and 1000 mVppd (code 4) and on the short one at 200 and 1000 mVppd (code 0), in the CI
       run of commit 66155c8.
   * - R4
     - high
     - Error bits held 500 ps by ``err_retime`` enter the 250 MHz logic directly, so the capture
       pairs e with a bit 8 UI away at some corner.
     - Error bits go through c2c and flops on the tree clocks, so each arrives with the word at
       a fixed position.
     - Lane bench with ``dlev`` at zero prints ``error_bit_mismatches`` (each error bit against
       its paired data bit) at every corner: 0 at tt, slow, cold and fast in the CI run of
       commit 66155c8, on codes trained at each corner.
   * - R5
     - high
     - CAL with only the summer inputs shorted leaves h1 applied, which injects about 90 mV,
       past the trim range.
     - CAL sets ``mute`` and zeroes h1 and ``dlev`` by steering their currents to dummies.
     - ``offset`` runs with the CTLE muted and h1 and ``dlev`` at zero. The logic bench's
       retrain case, from READY with data running, ends in READY with every trim within one
       step of the first calibration (CI run of commit 66155c8).
   * - R6
     - high
     - Every CML latch at cold: data CM VCC - 0.2 V and a clock one Vbe lower leave 0.19 to
       0.235 V across the tail.
     - Clock CM is the data CM less 0.75 V, from a replica, 100 mV per side.
     - ``dfe_timing`` runs at every corner and prints the cold slack beside the slow row.
       ``lane_prbs`` runs at cold.
   * - R7
     - high
     - DAC and bias outputs on CML emitter nodes put 1.5 to 1.73 V across sg13_lv devices at
       fast.
     - npn13G2 cascodes biased from the VCC domain on every such output.
     - ``oplimit`` rows ``oplimit_lv`` and ``oplimit_vce`` at every corner. The DAC and bias
       outputs are within limits; ``oplimit_lv`` is pending at fast for the CMOS tree's clock
       kicks (1.349 V).
   * - R8
     - high
     - Summer at 2.67 mA and 150 ohm cannot reach 150 mV per side linearly, so ISI is
       compressed before the h1 subtraction.
     - ``dlev`` 120 mV differential, summer 3 mA at 150 ohm.
     - Lane bench prints ``h0_mv`` and ``h1_mv`` at the summer output (227 and -6 mV at tt in the
       CI run of commit 0bb943d). ``model_agreement`` compares the model's eye height at the
       summer output with the transistors' for the same codes and bits at every corner.
   * - R9
     - medium
     - CTLE capacitors switched by large NMOS in the emitter network lose the low end of the
       boost range and add AM-to-PM.
     - Capacitors from each emitter to ground through sg13_lv switches at their ground ends.
     - ``ctle_boost`` prints the boost at 8 GHz for every code at every corner, and so does the
       model bench from the pads to the summer input (0.9 to 9.6 dB at tt, -0.1 to 6.9 dB at
       slow, so the low end sits under the 2 dB aim). Its own row ``model_ctle_monotonic``
       catches the planted CTLE fault.
   * - R10
     - medium
     - Clock followers and the error path put the energy at 11.4 pJ/bit.
     - Budget carries them (62 mA at 2.5 V, 8 mA at 1.2 V).
     - ``lane_energy`` at tt: 10.59 pJ/bit in the CI run of commit 0bb943d, with power by
       supply group printed (AFE 31, DFE 61, demux 57, c2c 13 mW at 2.5 V; 7.4 mW at 1.2 V).
   * - R11
     - high
     - The lane costs 50 to 114 CPU s per simulated ns, so a corner takes 17 to 38 minutes.
     - The lane bench keeps seven branches ending at their c2c and sets ``minutes = 90`` from
       its measured CPU time with characterisation and training.
     - The README records the lane's CPU time a corner and the CI wall time. The lane runs as a
       CML deck and a CMOS deck (note "Lane run time: where the time goes"): 45.5 to 53.8 CPU
       minutes a corner and 98.9 minutes to signoff's verdict in the clean-clone run of commit
       193df5d, over the 40 aimed at; pending as ``lane-run-time``.
   * - R12
     - high
     - A configuration of kind models has no DRC, LVS or extraction, so a drawn ``dfe_core``
       with a broken LVS would pass.
     - ``dfe_core`` gets its own configuration of kind analog once drawn.
     - Not drawn yet (pending).
   * - R13
     - medium
     - Source common mode undefined: a DC-coupled driver pulls the pad to about 1.05 V.
     - Driver and clock AC-coupled on the board; pads take their CM from ``vterm``.
     - Lane bench prints ``pad_cm_offset_mv``: within 0.2 mV of ``vterm`` at every corner in the
       CI run of commit 0bb943d.
   * - R14
     - medium
     - The first demux stage samples the bare data latch, whose output is valid only 18 to
       70 ps after its edge.
     - The 4 GHz stage opens with a latch on the opposite phase to the data latch.
     - ``demux`` prints the 4 GHz stage's sampling margin at every corner. ``lane_prbs`` at every
       corner: 0 errors in 424 branch bits and 16 word bits at tt, slow, cold and fast in the CI
       run of commit 7d770c7.
   * - R15
     - medium
     - The CML dividers' reset cannot come from the divided-clock logic, and the CMOS dividers
       have a metastable point, so the latency is unknown.
     - ``rstn`` reaches the CML dividers through a level shifter and resets the CMOS dividers.
     - Lane bench releases ``rstn`` after start-up and prints ``latency_ui``: 46.0 to 48.8 UI
       over the corners, the same branch order and word slot at every corner (CI run of commit
       0bb943d), and the word's latency, 313 to 330 UI (CI run of commit 7d770c7). The demux
       bench holds the release window at every corner.
   * - R16
     - medium
     - A deck with VCC written as a number passes at every corner.
     - Every deck takes its supplies from ``{vcc}`` and ``{vdd}``.
     - ``tests/test_supplies.py`` fails any bench deck or upper level that writes a supply as
       a number.
   * - R17
     - low
     - A fixed bench clock phase drifts over corners by a sizeable part of the half-eye.
     - The characterisation measures both delays at the corner and the model sets the phase.
     - The lane bench prints ``clock_phase_ps`` and where it came from: the model's eye centre
       at the trained codes, less the characterised clock path and latch aperture at the same
       corner (9.5, 19.2, 16.0 and 1.4 ps at tt, slow, cold and fast in the lanes on commit
       ccc68ce, against the 15 ps that a cursor fit had chosen by hand at tt).
   * - R18
     - low
     - The clock c2c toggles at 2 GHz, twice a data c2c's edge rate.
     - c2c is sized for the 2 GHz clock.
     - ``c2c`` prints duty cycle and delay of the 2 GHz clock at every corner.

Findings on the first lane
--------------------------

The first transistor lane was read as netlists, measured at operating points and in short
transients at fast, slow and cold, and its start-up was diagnosed at tt. Each finding below
was repaired in its cell or bench.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - V1
     - high
     - The lane had no operating point: an AC-coupled bench leaves every latch balanced at DC,
       some nodes had no DC path, and ngspice's global gmin stepping failed on the whole deck.
       A ramped start died on a NaN in the VBIC model.
     - Every node has a DC path by design (idac bleeds, CTLE off-tail paths, div2 reset
       bleeds). The lane starts by a power-up transient from zero, with the bench's common
       modes ramped with the supplies (note "Lane start: a power-up transient from zero"). The NaN came from the bias
       cell's vterm pull-down cascode at power-up (note "Bias: QPC's base-collector junction ended the lane's power-up in a NaN").
     - The lane bench at tt, slow, cold and fast in CI. The ``dcpath`` bench converges each
       cell alone at code 0, full scale and rstn low, without rshunt.
   * - V2
     - high
     - ``vgn`` charged about 1900 um² of gate from a few uA, and the bias took 30 to 60 ns to
       settle after the supplies.
     - Reference buses split, an npn follower drives ``vgn``, a start-up bleed on
       ``base_ref`` (note "Bias: vbn, vgn and vterm took 30 to 60 ns to settle").
     - ``bias`` bench, own row ``bias_settle`` (at most 10 ns at every corner) and
       ``bias_vterm``.
   * - V3
     - high
     - The lane cost 65 to 75 CPU s per simulated ns, so a 26 ns lane was at least 30 CPU
       minutes.
     - The lane starts from zero with rstn released once the bias has settled, compares the
       branches from 2 ns after the release, stops once the first whole word is in, and saves
       only the nodes it measures.
     - The lane bench prints ``cpu_seconds`` and ``simulated_ns``. The README records them per
       corner from the CI run: 45.5 to 53.8 CPU minutes a corner for 36.6 ns in the clean-clone
       run of commit 193df5d, over the 30 minutes aimed at; pending as ``lane-run-time``.
   * - V4
     - high
     - Every c2c input pair was saturated, 0.47 to 0.68 V forward base-collector.
     - The input bases hang on a divider from each follower to a shared diode, so they sit a
       Vbe plus a fixed share above ground and track the pair's own Vbe
       (note "c2c: saturated input pair, and the new level plan"). 0.15 to 0.20 V forward now.
     - ``oplimit`` row ``oplimit_vbc``; ``c2c`` bench with the real bias cell and a real
       demux2_2g and div2 chain as drivers.
   * - V5
     - high
     - The dlev and trim idac cascode emitters floated to 1.44 to 1.54 V at code 0, over the
       sg13_lv limit of the off switches.
     - A small always-on bleed in every idac output, equal on both sides of a signed trim
       (note "DAC outputs with no current at code 0").
     - ``oplimit`` row ``max_lv_v`` at code 0 and full scale; ``dcpath``.
   * - V6
     - medium
     - vga_dac ``tpad`` reached 1.321 V at fast, and the pad pair was 0.35 to 0.40 V forward at
       1000 mVppd.
     - npn13G2 tails switched at their bases replace the sg13_lv tail switches, so no MOS
       touches ``tpad`` or ``ttap`` (note "vga_dac: the idle input pair's tail put 1.32 V on sg13_lv devices"). The pad pair stays
       0.386 V forward at cold and 1000 mVppd, inside the 0.4 V limit with little margin.
     - ``oplimit`` rows at 1000 mVppd in both ``att`` settings.
   * - V7
     - medium
     - The CTLE overloaded at VGA code 63 and 1000 mVppd, its input pair 0.50 V forward.
     - Each boost bit is one switch between the bottom plates of its two capacitors, so the
       capacitors carry only differential current (note "CTLE input pair saturated on large edges at high boost").
       The input pair is at most 0.28 V forward.
     - ``ctle_headroom`` rows and ``oplimit`` rows at code 63 and 1000 mVppd.
   * - V8
     - medium
     - The bias cell's vterm pull-down QP sat in saturation.
     - QPC's base on ``ota_mirror`` through 50 kohm (note "Bias: the vterm pull-down sat in saturation",
       note "Bias: QPC's base-collector junction ended the lane's power-up in a NaN").
     - ``oplimit`` rows.
   * - V9
     - high
     - At cold the latch and demux tails were 0.45 to 0.49 V forward at the clock crossing,
       because the clock common mode was a fixed divider of VCC.
     - The clock receiver's loads carry diodes, so the clock level tracks Vbe
       (note "Clock common mode from a Vbe replica"). Tail Vce at the crossing is now at least 0.34 V at
       cold, but the tails stay 0.43 to 0.56 V forward base to collector there. Three attempts
       are recorded (note "Latch tails forward-biased at cold"); a low-density tail on its own
       lower bias met 0.4 V on one data latch and is not applied to the latches yet (pending).
     - ``dfe_timing`` rows ``dfe_tail_vce`` and ``dfe_core_vbc``; ``clock`` bench rows;
       ``oplimit_vbc`` (pending at cold).
   * - V10
     - medium
     - The error latch took ``dlev`` as an unclocked single-ended current into its output.
     - ``dlev`` is a differential offset at the track pair, switched with the tail
       (note "Error latch threshold from dlev"). The threshold is linear and monotonic, but reaches
       only 58 to 82 mV at code 63, and a near-threshold one holds 132 mV at slow against the
       139 mV that err_retime needs (both pending).
     - ``errlatch`` bench: threshold against the ``dlev`` code at every corner, rows
       ``errlatch_monotonic``, ``errlatch_linearity``, ``errlatch_zero``, ``errlatch_levels``
       and ``errlatch_range``.
   * - V11
     - medium
     - return_loss, c2c, offset, dfe_timing and demux benches used hand replicas of their
       neighbours.
     - Each bench uses the real cells: rx_afe in ``return_loss``, the bias cell in ``c2c`` and
       ``offset``, the c2c cell behind the demux, the settled h1 measured in ``dfe_timing``.
     - The benches themselves.
   * - V12
     - medium
     - 15 of 17 leaf schematics were written by generators as rows of devices joined by labels.
     - Every leaf cell is drawn in xschem with wires and port pins; the generators are gone.
     - ``tests/test_redraw.py`` runs netgen on each redrawn cell whose circuit did not change
       against its netlist before the redraw.
   * - V13
     - low
     - The lane's codes and clock phase are first guesses.
     - Trained codes from the logic on the model, the phase from characterisation.
     - The lane bench characterises the blocks, trains ``rx_ctrl`` on the model at its corner,
       and runs the transistors on the codes it settled on; it prints the codes and where they
       and the clock phase came from.

Cases from a second review
--------------------------

A second reading of the plan raised three cases in the logic and its interfaces. Their rules
are in doc/rx_ctrl.rst. The logic bench covers the first and third, and the input timing of
the second waits for the flow.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - case
     - severity
     - failing case
     - fix
     - test or run
   * - S1
     - high
     - With the gain held after AGC, a first postcursor of 0.25 of the main cursor gives ones
       two levels on either side of ``dlev``, so the two h1 updates cancel and h1 stays near
       zero.
     - The VGA loop keeps running during the DFE state, together with the h1 loop.
     - Logic bench case ``h1_from_both_gains``: from VGA codes 4 and 60 the long channel at
       800 mVppd ends at h1 code 8 both times, against 7 from the model's first postcursor
       (CI run of commit 66155c8).
   * - S2
     - high
     - The tree's outputs and ``rx_ctrl`` both on the rising edge of ``clk_250``: the clock-tree
       delay inside ``rx_ctrl`` lets its inputs catch the next cycle's bits at fast.
     - The tree launches its outputs on the falling edge of ``clk_250`` (built, spice/rx_tree.spice),
       and the flow is to constrain the inputs with the tree's measured clock-to-output.
     - The launch edge is built into the tree. The constraint waits for the flow (pending row
       ``rx-ctrl-input-timing``).
   * - S3
     - medium
     - The register port is synchronous to a 250 MHz clock that the user never receives, so a
       write from ``word_clk`` has no defined setup or hold.
     - The register port is synchronous to ``word_clk``, one access per cycle.
     - Logic bench case ``registers``: writes in consecutive ``word_clk`` cycles each land once,
       and one retrain write gives exactly one retrain (CI run of commit 66155c8). The
       flow's constraints on the port wait for the flow.

Findings on the trained lane
----------------------------

The lane that trains on the model and carries PRBS7 at every corner was reviewed again as
netlists, figures, model code, RTL and transistor lanes run outside CI on cases the bench
does not run. T3 to T5 concern the DFE loop and the drawing of ``dfe_core`` and are not
built yet; they stand on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - T1
     - high
     - The CTLE's boost banks stayed off after power-up: their plates, coupled up with the
       emitters, bled down through 20 kohm only (17 ns for the code-4 bank), so the summer's
       main cursor rose from about 50 to 85 mV after 22 ns while the eye and compare windows
       opened 2 ns after the release at 10 ns.
     - A keeper nmos from each plate to vss, on while its bank is on, and a gate divider of
       half the resistance (note "CTLE boost banks took 37 ns to switch on after power-up"). The lane's eye window opens
       where a windowed cursor fit of each summer stays within 2% in h0 (5% in common mode)
       of its twin one PRBS7 period later, with at least 127 decisions a summer.
     - ``ctle_settle`` bench: power-up and code changes, rows ``ctle_settle_code`` (at most
       16 ns, rx_ctrl's wait; 1.4 to 2.4 ns) and ``ctle_settle_powerup`` (at most 8 ns; 5.4 to
       7.3 ns, but 8.5 ns at cold, pending, set by the bias cell's start-up). The lane prints
       ``eye_start_ns`` (10.7 ns at every corner), ``eye_decisions`` (206) and the criterion's
       figures; ``model_agreement`` is 10 to 16% at every corner (CI run of commit ef90768).
   * - T2
     - high
     - The model's ``dlev`` table was static (1.94 mV a code at tt) while the error latch
       decides on the clock at 1.12 mV a code, so the lane ran at a gain its own loop would
       not choose, and the model bench reported at ``dlev`` 63 while rx_ctrl resets to 48.
     - The characterisation measures the clocked threshold as the errlatch bench does
       (codes 0, 16, 32, 48, 63), and the model, rx_ctrl and the logic bench take their
       register defaults from ``rtl/rx_ctrl_pkg.sv``. The threshold pair of the plan was
       tried in five more attempts (note "Error latch threshold from dlev", attempts 8 to 12);
       none passed every errlatch row at every corner, so the latch is unchanged and the
       range stays pending.
     - Own lane row ``lane_h0_threshold``: h0 within 4.7 to 13.2% of the clocked threshold of
       the trained code at every corner (CI run of commit ef90768); since the split
       ``dfe_core`` and the two-a-side error latch 1.4 to 10.5% at tt, slow and cold and
       16.6% at fast (CI run of commit ccd3600), and 4.1 to 7.5% at every corner on the codes
       trained with the error bits at ``data[6]`` and ``data[7]`` (lanes of commit 22ccf2c).
       On those codes the summer eye at slow is 47.5 mV against 60 (pending); ``errlatch``
       bench rows (CI run of commit ccd3600).
   * - T3
     - high
     - ``dfe_timing`` times the transparent path from the opening edge with about 200 mV of
       overdrive, not the deciding edge with 30 mV.
     - ``dfe_timing`` now also times the marginal bit: the even summer at 30 mV at its
       deciding edge after a run of the other sign, h1 at full scale, found by a bounded
       search in each direction, timed from the deciding edge to 90% of the odd summer's h1
       step; ``slack_ps`` is the worse of that and the transparent path
       (note "dfe_timing: the marginal bit"). Each switching pair of ``dfe_core`` starts at
       its pair's mean temperature (commit 569ff7a), so the one and the zero resolve alike;
       the same cause explains D1, and the model's sensitivity deck is not yet changed.
       The loop then had 9.52 ps at slow. The error latch's track pair went from four devices
       a side to two, which unloads the summer outputs and gave 16.85 ps on the single-device
       cell and 11.07 ps on the split cell of T5 at slow (note "Room in the h1 loop: the
       error latch's track pair"); it costs the errlatch linearity row at fast (4.11 mV
       against 4) and 1.8 to 6.7 mV of summer eye at slow and cold (CI run of commit
       ccd3600). The wire stand-in (every wire estimate of
       ``dfe_core`` and ``rx_dfe`` doubled with ``wire_scale=2``, so 40 ohm on each h1 route)
       on the split cell at slow gives -14.22 ps on the transparent path and -89.04 ps on the
       marginal one, whose latch is still 14 mV on the wrong side at its deciding edge: the
       loop has no room for wires beyond the estimates.
     - ``dfe_timing`` at every corner in CI; pending row ``review-T3-dfe-timing-marginal``
       for the stand-in; ``errlatch_linearity`` and ``lane_h0_threshold`` pending.
   * - T4
     - medium
     - At cold about 40 npn13G2 are over the 0.4 V forward base-collector row, not only the
       latch tails.
     - oplimit prints the count over the row and the worst device of each cell. A base
       divided down from ``vbn`` inside the demux stages, with smaller emitter resistors,
       brought the demux latch tails to 0.37 V at cold (count 50 to 20) but cost 0.05 to
       0.10 ps of demux margin and was not kept (attempt 4 in
       note "Latch tails forward-biased at cold"). The other stages need 90 to 150 mV more
       than their tail's emitter drop gives, so they need a tracking base from the bias cell.
     - oplimit at cold, ``vbc_over_count`` and ``vbc_worst_*`` (50 devices on commit
       0532be8); pending row ``oplimit_vbc`` names every stage.
   * - T5
     - medium
     - ``dfe_core`` has single-device pairs, no dummies and unestimated h1 routes.
     - ``dfe_core`` is now drawn split: two units a side in every track, hold, clock and h1
       pair (ABBA), twelve end dummies with every terminal at vss, the h1 crossing at 20 ohm
       and 16 fF a route, the latch output buses at 10 fF and the wire to the error latches
       at 9 ohm and 7.5 fF, all scaled by ``wire_scale`` (note "dfe_core floorplan"). With
       the error latch of T3 it meets the loop row at slow with 11.07 ps.
     - ``dfe_timing`` and the lane at every corner in CI.
   * - T6
     - high
     - The PRBS7 checker counted a word of zeros as clean, so a dead lane locked with no
       error and a lane lost after lock kept its lock.
     - Every bit that ends a run of seven zeros is an error: it clears the count of clean
       words while unlocked and drops the lock while locked (note "The PRBS7 checker locked on a dead lane").
     - Logic bench cases ``zeros_from_reset`` and ``signal_lost``; tests/test_rx_ctrl_checker.py
       drives the checker in Icarus and catches an RTL with the rule taken out.
   * - T7
     - medium
     - The model's AGC ignored ``att_floor``, so the short channel was worked out at ``att``
       0, VGA code 8, where the input pair compresses.
     - The model walks rx_ctrl's VGA loop with the floor and the equal-gain jumps, and
       reports a railed gain or a swing outside its characterisation instead of computing it.
     - The model bench prints the codes of both channels, to compare with the logic's.
   * - T8
     - medium
     - The agreement sampled the model at the crossing plus the latch aperture and the
       transistors at the crossing, and the statistical eye had no latch sensitivity or
       residual offset.
     - The lane samples its summers at the crossing plus the characterised aperture. The
       statistical eye loses twice the sum of the data latch's measured sensitivity in a bit
       stream and half a trim step.
     - ``model_agreement`` on the same bits and instant; ``model_eye_width``. The
       sensitivity found at slow is itself a finding (D1 below).
   * - T9
     - medium
     - The logic bench never checked ``prbs_errors`` or ``prbs_lock``, nor the main cursor
       against the target, and compared h1 and the trims with values that could not fail.
     - Every channel case checks lock and count, the main cursor averaged over the last 2000
       cycles against the clocked threshold of the final ``dlev`` within one VGA step, h1
       against the model's best at the final gain, and each trim within one code of the code
       that cancels the offset drawn into the model.
     - Logic bench, 12 cases and no failure in the CI run of commit ef90768 (doc/rx_ctrl.rst).
   * - T10
     - medium
     - The lane bench assumed the branch order of its first run, which rotates with the
       channel's delay.
     - The bench finds the one rotation of the wiring's order common to all eight branches
       (fewest errors, a tie fails), prints it and uses it for the word.
     - The lane prints ``branch_rotation`` (4 at every corner, the runner-up 176 errors);
       tests/test_measure_lane.py finds rotation 3 on a synthetic lane and counts errors on a
       wrongly wired branch. Logic bench case ``rotated_word``.
   * - E1
     - high
     - ``rx_ctrl`` and the model paired the error bits with ``data[2]`` and ``data[3]``; the
       lane delivers them beside ``data[6]`` and ``data[7]``.
     - Defaults and model slots at 6 and 7.
     - Logic bench case ``lane_error_slots``.

Building the model's latch figures raised one more case, which is not mended:

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - D1
     - high
     - In a bit stream at the lane's rate the even data latch needs 20.8 mV after a zero
       against 4.7 mV after a one at slow (13.9 and 9.6 mV at tt): a one of 14 mV after a zero
       ends its hold unresolved. The band costs the model's slow eye about 16 mV, and its
       centre sits 11 to 12 mV above the static threshold (note "Data latch sensitivity in the bit stream").
     - Not found yet; it bears on the marginal DFE path of T3.
     - The model's sensitivity deck at every corner; pending row ``data-latch-stream-sensitivity``.
