ilium-rx datasheet
==================

ilium-rx is a 16 Gb/s NRZ receive lane on IHP SG13G2 with a VGA, one CTLE stage, a
half-rate one-tap DFE and a deserialiser to a 128-bit word at 125 MHz. Its control logic
trains the gain, the CTLE code, the first tap and the latch offsets by itself. This sheet is
a skeleton: every figure below is from the schematic at the typical corner, from the CI run
of commit 7d770c7 unless a commit is named beside it. The area is still open.

Supplies and conditions
-----------------------

.. list-table::
   :header-rows: 1

   * - supply
     - nominal
     - range
     - used by
   * - vcc
     - 2.5 V
     - 2.375 to 2.625 V
     - npn13G2 CML data path, clock, bias
   * - vdd
     - 1.2 V
     - 1.14 to 1.26 V
     - sg13_lv DACs, c2c outputs, CMOS deserialiser
   * - junction temperature
     -
     - -10 to 105 C
     -

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - width
     - direction
     - function
   * - padp, padn
     - 1 each
     - in
     - data, AC-coupled on the board; 100 ohm differential termination to ``vterm``
   * - clkp, clkn
     - 1 each
     - in
     - 8 GHz half-rate clock, AC-coupled, 2 x 50 ohm termination
   * - rstn
     - 1
     - in
     - active low; releases the CML and CMOS dividers together
   * - word, word_clk
     - 128, 1
     - out
     - parallel word at 125 MHz; the word changes as ``word_clk`` falls. ``word[0]`` is the
       earliest bit, and ``word[63:0]`` is the earlier ``clk_250`` cycle
   * - reg_addr, reg_wdata, reg_we, reg_rdata
     - 8, 16, 1, 16
     - in, in, in, out
     - register port of ``rx_ctrl``, synchronous to ``word_clk``, one access a cycle;
       the registers are listed in doc/rx_ctrl.rst

Codes
-----

``rx_ctrl`` drives these codes. They can be read through the register port.

.. list-table::
   :header-rows: 1

   * - code
     - bits
     - step
     - function
   * - ``vga_code``
     - 6
     - linear in magnitude
     - VGA gain, 17.1 dB span at tt
   * - ``att``
     - 1
     - 9.5 dB
     - VGA input from the pads (0) or the -10 dB taps (1)
   * - ``ctle_code``
     - 3
     -
     - CTLE boost at 8 GHz, 1.7 to 10.5 dB at tt (CTLE alone)
   * - ``mute``
     - 1
     -
     - steers the CTLE tail to a dummy pair for offset calibration
   * - ``h1_code``
     - 5
     - about 3 mV
     - first tap at the summer output
   * - ``trim_de``, ``trim_do``, ``trim_ee``, ``trim_eo``
     - 6, signed
     - 1.07 to 1.14 mV
     - latch offset trims referred to the summer input
   * - ``dlev_code``
     - 6
     - 1.1 mV at tt
     - error latch threshold, a differential offset at its track pair

Typical figures
---------------

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - run
   * - return loss to 8 GHz
     - 11.9 dB
     - sim return_loss tt
   * - VGA gain, code 0 to 63
     - -10.7 to 6.4 dB
     - sim vga_gain tt
   * - AM-to-PM through VGA and CTLE
     - 2.48 ps
     - sim ampm tt
   * - DFE loop slack, worse of the transparent path and the marginal bit (30 mV at the summer from the deciding edge), h1 at full scale
     - 26.1 ps (marginal bit 35.4 ps; at slow 11.1 ps, marginal bit 20.0 ps)
     - sim dfe_timing tt, commit 36dd624; slow from CI, commit ccd3600
   * - 2 GHz clock c2c duty cycle
     - 50.8 %
     - sim c2c tt
   * - codes trained by ``rx_ctrl`` on the model, long channel, 800 mVppd
     - VGA 19, ``att`` 1, CTLE 4, h1 3, ``dlev`` 48 (47.5 mV as the error latch decides it)
     - sim lane tt, commit 22ccf2c
   * - PRBS7 through the long channel, transistor lane, trained codes
     - 0 errors in 424 branch bits and in 16 word bits (branch 0 through its CMOS tree and the gearbox), also at slow, cold and fast
     - sim lane at each corner, commit 22ccf2c
   * - eye at the summer output, settled window of 206 decisions a summer, at the latch's decision instant
     - 59.5 mV, 0.87 UI (slow: 47.5 mV, 0.76 UI, under the 60 mV row)
     - sim lane tt and slow, commit 22ccf2c
   * - energy per bit (both supplies, clock buffers, eight CMOS trees)
     - 10.6 pJ/bit (169 mW)
     - sim lane tt, commit 22ccf2c
   * - model estimate, long channel at 1e-12: eye width, eye height at the summer output
     - 0.543 UI, 38.9 mV (with the data latch's sensitivity and residual offset)
     - CI, commit ccd3600
   * - model estimate, short channel at 1e-12: eye width, eye height
     - 0.759 UI, 60.2 mV (VGA 11, ``att`` 1, CTLE 0 by ``rx_ctrl``'s rules)
     - CI, commit ccd3600
   * - area
     - not drawn
     -

``sim B C`` stands for ``signoff sim signoff/lane.toml B --corner C``. A model figure is
an estimate that assumes 2 mV rms noise at the summer input, 0.5 ps rms clock jitter and the
AM-to-PM of the model's characterisation as deterministic jitter (1.0 ps at tt, from eight
cases, against 2.47 ps from the full AM-to-PM bench), and takes the data latch's sensitivity
in a bit stream and half a trim step off either side of zero. CI stands for the CI run on a
clean clone of the commit named. A transient run of 424 bits proves no
error rate.
