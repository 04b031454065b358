rx_ctrl
=======

``rx_ctrl`` (``rtl/rx_ctrl.sv``) trains the lane and then keeps it trained. Training starts
by itself when reset is released, and again after each write of 1 to bit 0 of register
0x00 (``retrain``). It calibrates the offsets of the four latches,
measures the channel with two AGC passes at a common error-latch target, picks the CTLE
code from the result, and then
adapts the VGA and the first DFE tap until the lane is ready. The VGA and h1 loops keep
running in READY. A PRBS7 checker on the 64-bit word and a register block on ``word_clk``
complete the design. All of it runs on ``clk_250`` except the register block.

The reset value of every register, and the settle wait ``SETTLE_CYCLES``, are set in the
package ``rtl/rx_ctrl_pkg.sv``, one ``localparam int NAME = VALUE;`` a line in plain
decimal. ``rx_ctrl`` imports it, so every compile of ``rx_ctrl`` (the logic bench, the
reset bench, the training of the lane bench, and any lint or synthesis run) lists the
package first. The model (``model/defaults.py``) and the logic bench read the same lines,
so the model picks its codes by the same rules and the bench checks the reset values
against them.

The logic bench closes these loops around the statistical model and shows the adaptation
and register rules below. The input timing of the clocking rules waits for the flow.

Sequence
--------

The sequencer steps through the states below and drives ``state`` with their codes. Every
state except READY and FAIL has its own time-out register, in units of 64 ``clk_250``
cycles. A state that reaches its time-out goes to FAIL with the time-out status of the
table. A time-out of zero disables it.

.. list-table::
   :header-rows: 1

   * - state
     - code
     - codes driven
     - ends when
     - time-out status
   * - CAL
     - 0
     - ``mute`` = 1, ``h1_code`` = 0, ``dlev_code`` = 0, VGA at its start code
     - all four trims have crossed one half (or one has failed)
     - 1
   * - AGC_RUN
     - 1
     - CTLE at ``ctle_middle``, h1 at 0, ``dlev_code`` at the target in use
     - 2^``pass_log2`` error samples on runs have been used, or a back-off starts the pass
       again
     - 2
   * - AGC_ISO
     - 2
     - as AGC_RUN
     - 2^``pass_log2`` error samples on isolated ones have been used, or a back-off
       returns to AGC_RUN
     - 3
   * - PICK
     - 3
     - CTLE code from the gain difference
     - after one cycle
     - 4
   * - AGC
     - 4
     - picked CTLE code, h1 at 0
     - ``agc_cycles`` cycles
     - 5
   * - DFE
     - 5
     - VGA and h1 loops
     - ``dfe_cycles`` cycles, then ``ready`` is set
     - 6
   * - READY
     - 6
     - VGA and h1 loops
     - a retrain
     -
   * - FAIL
     - 7
     - codes held, loops stopped
     - a retrain
     -

A retrain clears ``status``, ``cal_fail``, ``railed``, ``ready`` and the back-off count,
loads ``vga_start`` and ``att_start``, and starts again from CAL. The trims are kept, so the walks start from
the values found before. The settled gains and the PRBS7 count are kept until they are
written again.

Offset calibration
------------------

With ``mute`` set the summer sees no signal, so each latch decides on its own offset and
noise. We walk the four trims at the same time: ``trim_de`` on the even data bits,
``trim_do`` on the odd data bits, ``trim_ee`` on ``err_e`` and ``trim_eo`` on ``err_o``. A
positive trim code raises the latch threshold, so the latch decides one less often. At tt
the data latch threshold moves from -26.4 mV at code -32 to +27.7 mV at code +31.

Each step waits 4 cycles for the new code to reach the word, then counts ones over a
window: 16 cycles of 32 bits for a data latch (half is 256), 64 cycles of one bit for an
error latch (half is 32). The first window sets the direction. A count above half steps
the trim up (fewer ones), and a count below half steps it down. The walk moves one step a window
and stops at the first window whose count is on the other side of half. It then keeps
whichever of the last two codes had its count nearer to half (the higher one on a tie),
so a walk from either side ends on the same code and a retrain ends within one step of the
first calibration. A
count of exactly half stops the walk at once.

A trim that has to step past -32 or +31 raises ``cal_fail`` and sends the sequencer to
FAIL with status 8 to 11 (de, do, ee, eo).

Gain and CTLE pick
------------------

The VGA loop is sign-sign LMS on the error latches, whose threshold is ``dlev``. An error
bit is used only when its paired data bit is one (``err_e`` with ``data[ERR_E_BIT]``,
``err_o`` with ``data[ERR_O_BIT]``). An error bit of one means the sample was above
``dlev``, so it votes the gain down, and zero votes it up. The votes add up in an
accumulator, and the code moves one step when the sum reaches ``vga_step`` in either
direction, after which the sum starts again from zero.

AGC_RUN uses only error samples whose paired bit sits in a run (bits before, at and after:
1 1 1), and AGC_ISO only those on isolated ones (0 1 0). Both run at ``ctle_middle`` with
h1 at zero. AGC_ISO starts from the code that AGC_RUN reached. Over the last quarter of
each pass the gain of the current code is summed at every sample used, and the mean is
stored as ``run_gain`` or ``iso_gain``.

The gain of a code comes from a table in ``rx_ctrl.sv`` (function ``vga_gain``), in 1/8 dB
above code 0 at ``att`` = 0. It assumes a VGA gain proportional to 23 + 2k for code k, so
the table spans 130 (16.2 dB). ``att`` = 1 takes ``att_step`` off, 76 (9.5 dB) by default
against 9.51 dB characterised at tt.

PICK takes ``iso_gain - run_gain``, the loss at Nyquist against DC with the source swing
cancelled, and sets ``ctle_code`` to the number of the seven ``pick_threshold`` registers
that the difference exceeds. The thresholds are signed and must be ascending. The defaults
come from a sweep over trace lengths on the model.

When the VGA code would step above 63 with ``att`` = 1, ``att`` goes to 0 and the code
jumps to ``jump_to_att0``. When it would step below ``att_floor`` with ``att`` = 0, ``att``
goes to 1 and the code jumps to ``jump_to_att1``. A large swing is then taken on the -10 dB
taps while the taps can still give the gain, because the pads' input pair is designed for
75 mV a side and compresses the 150 mV a side of 800 mVppd (note "Model against the transistors at the summer output").
The defaults are ``att_floor`` 12 with a jump to 53 (code 11 at ``att`` = 0 and 53 at
``att`` = 1 give about the same gain), and 16 from 63 at ``att`` = 1. The four codes between
them keep ``att`` from toggling on the loop's dither.

Target back-off
---------------

The VGA range of 26.6 dB (17 dB fine and the 9.5 dB att step) is about the spread of the
isolated-one level over the channels and swings, so a single ``dlev`` target cannot serve
both ends. On the model at tt, the long channel at 200 mVppd runs out of gain at a target
of 63, and the short channel at 1000 mVppd runs out of attenuation at targets of 32 and
below.

During AGC_RUN and AGC_ISO the target in use is ``dlev_code``, loaded from ``dlev_target``
at the end of CAL. When a pass steps past a rail with no ``att`` change left, the target
moves by ``back_off_step``:

- at code 63 with ``att`` = 0 and still asked for more gain, the target steps down, to no
  lower than ``target_min``;
- at code 0 with ``att`` = 1 and still asked for less gain, the target steps up, to no
  higher than ``target_max``.

The back-off count (register 0x09) is incremented, and the sequencer starts again from
AGC_RUN with the new target. The VGA code is kept where the loop left it. Both passes are
measured again because PICK takes the difference of their gains, and it is only valid at
one target. AGC, DFE and READY keep the target that the passes ended with.

When the target is already at its limit, the pass does not back off. The step past the rail
then sets the sticky ``railed`` flag and, if ``status`` is still 0, status 12 (wants more
gain) or 13 (wants less), and the code stays at the rail while the sequence goes on. A step
past a rail in AGC, DFE or READY is treated the same way.

Back-offs up and down can alternate when the two passes rail at opposite ends, so their
number is limited by ``back_off_limit``. A back-off that would exceed it sends the
sequencer to FAIL with status 14. With the defaults (48 down to 16 or up to 63 in steps of
8) a one-way back-off takes at most four steps of the eight allowed.

DFE
---

In AGC every error sample with its paired bit at one is used, without the pattern
qualification. DFE adds the h1 loop: each sample used votes h1 by +1 when the error bit
equals the data bit just before the paired bit and by -1 otherwise, which is
+sign(e) sign(d(n-1)). The h1 votes go through their own accumulator of size ``h1_step``,
and ``h1_code`` saturates at 0 and 31.

PRBS7 checker
-------------

The checker predicts each bit of the word from the bits 6 and 7 before it
(x^7 + x^6 + 1), across word boundaries, so it needs no seed. One wrong bit gives three
mismatches.

A run of zeros predicts itself, so the prediction alone would pass a dead lane. PRBS7 never
has more than six zeros in a row, and the checker marks every bit that ends a run of seven
zeros as an error. A position that is mismatched or marked counts once. The rules are:

- a word with no mismatch and no marked bit is clean, and four clean words in a row set the
  lock bit;
- while unlocked, any other word starts the count of clean words again;
- while locked, a word with a marked bit adds its errors to ``prbs_errors`` and clears the
  lock, so a lane whose data turn to zeros counts the word in which the zeros first reach
  seven in a row (58 errors or more when the zeros start with a word);
- while locked, a word with more than 8 mismatches and no marked bit clears the lock and is
  not counted, and any other word adds its mismatches.

A word of zeros therefore never sets the lock. ``prbs_errors`` saturates at 0xffff, and a
write to it clears it.

Clocking
--------

- ``rx_ctrl`` runs on ``clk_250`` from the CMOS tree. The tree launches ``data[63:0]``,
  ``err_e`` and ``err_o`` on the falling edge of ``clk_250``, and ``rx_ctrl`` samples them
  on the rising edge. Half a period (2 ns) is then left for the clock-tree delay inside
  ``rx_ctrl`` and the spread of the tree's clock-to-output delay.
- The flow constrains these inputs with the smallest and largest clock-to-output delay
  of the transistor tree at each corner, never with a generic share of the period.
- The register port (``reg_addr``, ``reg_wdata``, ``reg_we``, ``reg_rdata``) is synchronous
  to ``word_clk`` at 125 MHz, the clock that the user receives. One access is taken per
  ``word_clk`` cycle, and ``reg_we`` is sampled on its rising edge. The logic bench and
  the flow's constraints drive it from ``word_clk``.
- ``reg_rdata`` is registered. It shows the register at the ``reg_addr`` sampled on the
  previous rising edge of ``word_clk``.
- ``rstn`` resets every flop asynchronously. Each clock domain has its own two-flop
  synchroniser for the release, so the logic leaves reset on the second rising edge of its
  clock after ``rstn`` rises. ``word_clk`` may stop during reset.
- A write to ``retrain`` or ``prbs_errors`` toggles a flop on ``word_clk``, and a
  three-flop synchroniser on ``clk_250`` turns each toggle into a single pulse, so every
  such write acts exactly once. Settings and read-back values cross between the domains
  without synchronisers, because ``word_clk`` is divided from ``clk_250``. The flow must
  declare ``word_clk`` as a clock generated from ``clk_250`` and time these paths. Settings
  should be written before a retrain.

Adaptation
----------

- The VGA loop keeps running during the DFE state, together with the h1 loop. With the
  gain held after AGC, a first postcursor of 0.25 of the main cursor leaves ones at two
  equally likely levels around ``dlev``, the two h1 updates cancel, and h1 stays near zero.
  Running both loops gives the pair a single settling point.
- The logic bench checks the final h1 and the averaged main cursor against the model's
  pulse response at the final codes, starting from both a low and a high gain.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - width
     - direction
     - function
   * - clk_250
     - 1
     - in
     - 250 MHz clock from the CMOS tree
   * - rstn
     - 1
     - in
     - reset, active low, asynchronous assertion and synchronous release
   * - data
     - 64
     - in
     - decided bits of one ``clk_250`` cycle in time order: ``data[8j + b]`` is output ``q_j``
       of the tree on branch ``b`` (``b0`` to ``b7`` of ``rx_demux``), so ``data[0]`` is ``b0``'s
       ``q0`` and the earliest bit
   * - err_e, err_o
     - 1 each
     - in
     - error latches of the even and odd phases. Each is sampled on the bit of branch ``b6``
       (``err_e``) or ``b7`` (``err_o``) that reaches ``q0`` of its tree, which is ``data[6]``
       or ``data[7]``, and ``rx_ctrl`` pairs them with ``data[ERR_E_BIT]`` and
       ``data[ERR_O_BIT]`` (parameters, 6 and 7)
   * - vga_code
     - 6
     - out
     - VGA fine gain code
   * - att
     - 1
     - out
     - 1 takes the input from the -10 dB taps
   * - ctle_code
     - 3
     - out
     - CTLE boost code
   * - mute
     - 1
     - out
     - 1 steers the CTLE tail to its dummy pair
   * - h1_code
     - 5
     - out
     - first DFE tap, 0 to 31
   * - trim_de, trim_do, trim_ee, trim_eo
     - 6 each, signed
     - out
     - latch trims, -32 to +31, positive raises the threshold (fewer ones)
   * - dlev_code
     - 6
     - out
     - error latch threshold
   * - word_clk
     - 1
     - in
     - 125 MHz register clock, rising with every second rising edge of ``clk_250``
   * - reg_addr, reg_wdata, reg_we
     - 8, 16, 1
     - in
     - register access, one a ``word_clk`` cycle
   * - reg_rdata
     - 16
     - out
     - read data, registered on ``word_clk``
   * - state
     - 3
     - out
     - sequencer state (table above)
   * - status
     - 4
     - out
     - 0, or the reason of a failure or of ``railed`` (table below)
   * - cal_fail, railed, ready
     - 1 each
     - out
     - trim out of range, VGA stayed at a rail, lane trained

Status codes
------------

.. list-table::
   :header-rows: 1

   * - status
     - meaning
   * - 0
     - no failure and no rail
   * - 1 to 6
     - time-out in CAL, AGC_RUN, AGC_ISO, PICK, AGC or DFE
   * - 8 to 11
     - ``trim_de``, ``trim_do``, ``trim_ee`` or ``trim_eo`` reached its end of range
   * - 12
     - VGA at code 63 with ``att`` = 0 and asked for more gain, with the target at
       ``target_min`` or after the passes
   * - 13
     - VGA at code 0 with ``att`` = 1 and asked for less gain, with the target at
       ``target_max`` or after the passes
   * - 14
     - ``back_off_limit`` back-offs spent and another one asked for

A failure overwrites a rail status. A rail status is written only over 0.

Registers
---------

Unlisted addresses read 0 and ignore writes. Gains and thresholds are signed, in 1/8 dB.
Trims read back as 6-bit two's complement fields. The reset column repeats the defaults of
``rtl/rx_ctrl_pkg.sv``.

.. list-table::
   :header-rows: 1

   * - address
     - name
     - bits
     - reset
     - access
     - meaning
   * - 0x00
     - control
     - [0] retrain
     - 0
     - W
     - writing 1 starts training again from CAL; training also starts by itself when reset
       is released
   * - 0x01
     - status
     - [2:0] state, [3] ready, [4] cal_fail, [5] railed, [6] prbs_lock, [11:8] status
     - 0
     - R
     - sequencer state and flags
   * - 0x02
     - codes
     - [5:0] vga_code, [6] att, [7] mute, [10:8] ctle_code, [15:11] h1_code
     - 0x04a0
     - R
     - analog codes now driven
   * - 0x03
     - dlev
     - [5:0] dlev_code
     - 0
     - R
     - error latch threshold code now driven, the target in use from AGC_RUN on
   * - 0x04
     - data_trims
     - [5:0] trim_de, [13:8] trim_do
     - 0
     - R
     - data latch trims
   * - 0x05
     - error_trims
     - [5:0] trim_ee, [13:8] trim_eo
     - 0
     - R
     - error latch trims
   * - 0x06
     - run_gain
     - [15:0]
     - 0
     - R
     - settled gain of AGC_RUN
   * - 0x07
     - iso_gain
     - [15:0]
     - 0
     - R
     - settled gain of AGC_ISO
   * - 0x08
     - prbs_errors
     - [15:0]
     - 0
     - R, W clears
     - PRBS7 errors while locked, saturating
   * - 0x09
     - back_offs
     - [3:0]
     - 0
     - R
     - target back-offs since the last retrain
   * - 0x10
     - dlev_target
     - [5:0]
     - 48
     - RW
     - first target, loaded into ``dlev_code`` at the end of CAL
   * - 0x11
     - vga_start
     - [5:0] vga_start, [8] att_start
     - 32, 0
     - RW
     - VGA code and ``att`` loaded at retrain and at the end of CAL
   * - 0x12
     - jump
     - [5:0] jump_to_att0, [13:8] jump_to_att1
     - 16, 53
     - RW
     - codes loaded after an ``att`` change
   * - 0x13
     - ctle_middle
     - [2:0]
     - 4
     - RW
     - CTLE code in CAL, AGC_RUN and AGC_ISO
   * - 0x14
     - loop_steps
     - [4:0] vga_step, [12:8] h1_step
     - 4, 8
     - RW
     - accumulator sums that move a code one step (0 counts as 1)
   * - 0x15
     - pass_log2
     - [3:0]
     - 9
     - RW
     - each AGC pass uses 2^pass_log2 error samples (4 to 15; below 4 counts as 4)
   * - 0x16
     - agc_cycles
     - [15:0]
     - 1024
     - RW
     - length of AGC in ``clk_250`` cycles
   * - 0x17
     - dfe_cycles
     - [15:0]
     - 2048
     - RW
     - length of DFE in ``clk_250`` cycles
   * - 0x18 to 0x1e
     - pick_threshold 0 to 6
     - [15:0]
     - -28, 2, 12, 38, 58, 72, 86
     - RW
     - ascending signed gain differences (-3.5 to 10.75 dB) for the CTLE pick
   * - 0x20 to 0x25
     - timeout CAL, AGC_RUN, AGC_ISO, PICK, AGC, DFE
     - [15:0]
     - 128, 256, 256, 1, 128, 128
     - RW
     - time-out in units of 64 ``clk_250`` cycles, 0 disables it
   * - 0x26
     - back_off
     - [5:0] back_off_step, [13:8] target_min
     - 8, 16
     - RW
     - target step of a back-off (0 counts as 1) and the lowest target
   * - 0x27
     - back_off_limits
     - [5:0] target_max, [11:8] back_off_limit
     - 63, 8
     - RW
     - highest target and the number of back-offs allowed
   * - 0x28
     - att
     - [7:0] att_step, [13:8] att_floor
     - 76, 12
     - RW
     - gain taken off by ``att`` = 1 in the code-to-gain table (1/8 dB), and the lowest
       fine code used at ``att`` = 0

The time-outs of AGC and DFE must stay above ``agc_cycles`` and ``dfe_cycles``. The
AGC_RUN and AGC_ISO time-outs count from the latest back-off. The CAL
default covers a walk across the whole trim range of an error latch (64 windows of 68
cycles).

Checks
------

``logic/reset.tcl`` (bench ``reset``) compiles ``rx_ctrl`` with ``logic/reset_tb.sv`` in
Icarus, holds ``rstn`` low for five cycles with both clocks and every input running, and
then reads every register address in turn. It prints ``unknown_outputs``, the number of
output bits that were X or Z at any falling edge of ``clk_250`` in the 600 cycles after
release. ``tests/faults/rx_ctrl_no_reset.patch`` leaves ``h1_code`` out of the reset and
must give 10. ``tests/test_rx_ctrl_checker.py`` drives the PRBS7 checker directly in Icarus
(``tests/cases/rx_ctrl_checker_tb.sv``) with zeros from reset, PRBS7, one wrong bit and
zeros after lock, and also runs it with the zero rule taken out, which must lock on zeros.

The logic bench (``logic/bench.tcl``, bench ``logic``) characterises the blocks at tt with
``model/characterise.tcl``, builds the model from them and runs ``rx_ctrl`` in Icarus under
cocotb (``logic/test_rx_ctrl.py``). Every ``clk_250`` cycle ``model/decide.py`` turns the
current codes into the 64 data bits and the two error bits that the latches would decide:
the pulse response at those codes, a PRBS7 source, 2 mV rms of seeded noise at the summer
input, h1 taken off on the decided previous bit, and latch offsets from a fixed set of
seeded draws at 8.5 mV rms. The error bits are decided at word slots 6 and 7, where the lane's
error path delivers them. Each case has its own pass rule from the model. A case
that fails stays in and is listed.

Every channel case (long channel at 200, 800 and 1000 mVppd, short channel at 200 and
1000 mVppd, ``rotated_word`` and ``lane_error_slots``) must meet all of these:

- READY without ``railed``, and still READY 4000 cycles later;
- ``prbs_lock`` set and ``prbs_errors`` at 0 over the last 2000 of those cycles;
- the main cursor, averaged over the same 2000 cycles, within one VGA step of the error
  latch's threshold at the final ``dlev`` code (``Link.agc_target_v``). The sign-sign loop
  wanders a few codes about its balance point, so a single reading of the code can be two
  steps off;
- CTLE within one code of the model's best at the final ``dlev``, and h1 within two codes of
  the model's tap for the first postcursor at the final VGA, ``att`` and CTLE codes;
- every trim within one code of the code that cancels the offset drawn into the model;
- error samples used in both AGC passes, and every sample used in AGC_RUN with decided bits
  1 1 1 around it and every one in AGC_ISO with 0 1 0 (read from ``qualified`` in the RTL).

.. list-table:: Other cases
   :header-rows: 1

   * - case
     - rule
   * - ``h1_from_both_gains``
     - from VGA start codes 4 and 60 (long, 800 mVppd), h1 within two codes of each other
       and of the model's tap at each run's own final codes
   * - ``retrain``
     - retrain from READY with data running, both calibrations' trims within one code of
       each other and of the cancelling codes
   * - ``cal_fail``
     - a latch offset of 1.5 times the reach of its trim ends in FAIL with ``cal_fail`` and
       status 9
   * - ``registers``
     - reset values equal to ``rtl/rx_ctrl_pkg.sv``, writes in consecutive ``word_clk``
       cycles each land once, one retrain write gives one retrain
   * - ``zeros_from_reset``
     - ``data`` held at zero for 1000 words from reset, and the lock is never set
   * - ``signal_lost``
     - long channel at 800 mVppd trained and locked with no error, then 1000 words of zeros:
       the lock is cleared, ``prbs_errors`` has moved and the lock is not set again
   * - ``rotated_word``
     - the long channel at 800 mVppd with the noise and offsets of ``long_800``, but the
       PRBS7 sequence starts at its bit 3 in word slot 0, so the data and the paired error
       bits sit at other positions of the sequence. It follows the channel case rules
   * - ``lane_error_slots``
     - the long channel at 800 mVppd with seeds of its own, the error bits decided at the
       slots that the transistor lane checks them against (``error_pairs`` in
       ``lane/lane.tcl``) rather than the model's. It follows the channel case rules

The bench prints one line a case with its figures, then ``cases = N`` and ``failures = N``.
``tests/faults/rx_ctrl_h1_sign.patch`` is a planted fault of the configuration and must
make it fail.

The figures below are from the logic bench on the tree of commit 22ccf2c (``python3 -m
logic.run`` on the characterisation of ``signoff sim signoff/lane.toml logic --corner tt``),
which printed ``cases = 13`` and ``failures = 0``. Its model takes the error latch's threshold
decided on the clock from that characterisation (``clocked_dlev.txt``), 47.48 mV at ``dlev``
48 after calibration.

.. list-table:: Channel cases, logic bench on commit 22ccf2c
   :header-rows: 1

   * - case
     - VGA / att / CTLE (model) / h1 (model)
     - dlev
     - main cursor against threshold, mV (one step)
     - trims (cancelling codes)
   * - long 200
     - 28 / 0 / 4 (4) / 4 (4)
     - 48
     - 46.77 against 47.48 (1.30)
     - 7, 20, -7, -8 (7, 20, -6, -7)
   * - long 800
     - 20 / 1 / 4 (4) / 4 (4)
     - 48
     - 47.66 against 47.48 (1.66)
     - -7, -23, -9, 7 (-7, -23, -9, 7)
   * - long 1000
     - 13 / 1 / 4 (4) / 3 (4)
     - 48
     - 47.38 against 47.48 (2.06)
     - -12, 12, -7, 8 (-12, 12, -7, 8)
   * - short 200
     - 20 / 0 / 0 (0) / 2 (2)
     - 48
     - 47.36 against 47.48 (1.65)
     - -7, -7, 3, -2 (-7, -7, 3, -2)
   * - short 1000
     - 8 / 1 / 1 (0) / 0 (0)
     - 63
     - 67.28 against 66.45 (3.43)
     - 0, -14, -17, -1 (0, -14, -17, -1)
   * - rotated_word
     - 18 / 1 / 4 (4) / 4 (4)
     - 48
     - 47.45 against 47.48 (1.66)
     - -7, -23, -9, 7 (-7, -23, -9, 7)
   * - lane_error_slots
     - 19 / 1 / 4 (4) / 4 (4)
     - 48
     - 47.50 against 47.48 (1.66)
     - -4, -3, -11, -1 (-4, -2, -11, -1)

Every channel case read ``prbs_lock`` 1 and ``prbs_errors`` 0 and used at least 512
samples in each AGC pass with none outside its pattern. The short channel at 1000 mVppd
raises the target to ``dlev`` 63. ``h1_from_both_gains`` ended on h1 4 from both starts
against the model's 4. ``retrain`` ended on trims (-5, 18, -1, -15) and then
(-5, 18, -1, -16) against (-5, 18, -1, -16). ``cal_fail`` ended in FAIL with status 9 for
an offset of 39.0 mV against a reach of 26.0 mV. ``registers`` found every reset value equal
to the package's. ``zeros_from_reset`` never set the lock. ``signal_lost`` counted 63 errors
and cleared the lock.

The cases run in four cocotb simulations side by side, each from reset with its own seeds.

With ``tests/faults/rx_ctrl_h1_sign.patch`` applied to a copy of the tree, ``long_800`` and
``h1_from_both_gains`` ended on h1 0 against the model's 12 and failed (a run on an earlier
characterisation, ``build/h2/fault3``, with only those two cases). In CI the fault is planted
by signoff and must fail the logic bench.

.. image:: plots/training_trace.png

The training trace (``make model-plots``) shows the long channel at 800 mVppd on the model
at tt: CAL, the two AGC passes at CTLE code 4 with their different settled gains, PICK,
AGC, and DFE with the VGA and h1 loops running together.
