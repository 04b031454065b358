// Register defaults for the model's reader tests, values unlike rx_ctrl's own.
package rx_ctrl_pkg;

  // TRAINING START
  localparam int DLEV_TARGET = 40;
  localparam int VGA_START = 30;
  localparam int ATT_START = 1;
  localparam int JUMP_TO_ATT0 = 17;
  localparam int JUMP_TO_ATT1 = 52;
  localparam int CTLE_MIDDLE = 3;

  // LOOPS AND PASSES
  localparam int VGA_STEP = 5;
  localparam int H1_STEP = 7;
  localparam int PASS_LOG2 = 8;
  localparam int AGC_CYCLES = 1000;
  localparam int DFE_CYCLES = 2000;

  // CTLE PICK
  localparam int PICK_THRESHOLD_0 = -28;
  localparam int PICK_THRESHOLD_1 = 3;
  localparam int PICK_THRESHOLD_2 = 13;
  localparam int PICK_THRESHOLD_3 = 39;
  localparam int PICK_THRESHOLD_4 = 59;
  localparam int PICK_THRESHOLD_5 = 73;
  localparam int PICK_THRESHOLD_6 = 87;

  // TIME-OUTS
  localparam int TIMEOUT_0 = 100;
  localparam int TIMEOUT_1 = 200;
  localparam int TIMEOUT_2 = 201;
  localparam int TIMEOUT_3 = 2;
  localparam int TIMEOUT_4 = 101;
  localparam int TIMEOUT_5 = 102;

  // TARGET BACK-OFF AND ATT
  localparam int BACK_OFF_STEP = 6;
  localparam int TARGET_MIN = 15;
  localparam int TARGET_MAX = 62;
  localparam int BACK_OFF_LIMIT = 7;
  localparam int ATT_STEP = 75;
  localparam int ATT_FLOOR = 11;  // lowest fine code at att 0

  localparam int SETTLE_CYCLES = 5;

endpackage
