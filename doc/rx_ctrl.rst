rx_ctrl
=======

``rx_ctrl`` is the lane's SystemVerilog control. It is not written yet. The rules below
are the ones it must be built to, and each stands on the pending list until the logic
bench shows it.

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

Adaptation
----------

- The VGA loop keeps running during the DFE state, together with the h1 loop. With the
  gain held after AGC, a first postcursor of 0.25 of the main cursor leaves ones at two
  equally likely levels around ``dlev``, the two h1 updates cancel, and h1 stays near zero.
  Running both loops gives the pair a single settling point.
- The logic bench checks the final h1 and main cursor against the model's pulse response,
  starting from both a low and a high gain.
