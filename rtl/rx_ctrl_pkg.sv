// Reset defaults of rx_ctrl's registers, also read by the model and the logic bench.
`timescale 1ps/1ps
package rx_ctrl_pkg;

  // TRAINING START
  localparam int DLEV_TARGET = 48;
  localparam int VGA_START = 32;
  localparam int ATT_START = 0;
  localparam int JUMP_TO_ATT0 = 16;
  localparam int JUMP_TO_ATT1 = 53;
  localparam int CTLE_MIDDLE = 4;

  // LOOPS AND PASSES
  localparam int VGA_STEP = 4;
  localparam int H1_STEP = 8;
  localparam int PASS_LOG2 = 9;
  localparam int AGC_CYCLES = 1024;
  localparam int DFE_CYCLES = 2048;

  // CTLE PICK, ISO MINUS RUN GAIN IN 1/8 DB
  localparam int PICK_THRESHOLD_0 = -28;
  localparam int PICK_THRESHOLD_1 = 2;
  localparam int PICK_THRESHOLD_2 = 12;
  localparam int PICK_THRESHOLD_3 = 38;
  localparam int PICK_THRESHOLD_4 = 58;
  localparam int PICK_THRESHOLD_5 = 72;
  localparam int PICK_THRESHOLD_6 = 86;

  // TIME-OUTS IN UNITS OF 64 CYCLES
  localparam int TIMEOUT_0 = 128;
  localparam int TIMEOUT_1 = 256;
  localparam int TIMEOUT_2 = 256;
  localparam int TIMEOUT_3 = 1;
  localparam int TIMEOUT_4 = 128;
  localparam int TIMEOUT_5 = 128;

  // TARGET BACK-OFF AND ATT
  localparam int BACK_OFF_STEP = 8;
  localparam int TARGET_MIN = 16;
  localparam int TARGET_MAX = 63;
  localparam int BACK_OFF_LIMIT = 8;
  localparam int ATT_STEP = 76;
  localparam int ATT_FLOOR = 12;

  // CODE CHANGE TO FIRST COUNTED SAMPLE, CLK_250 CYCLES
  localparam int SETTLE_CYCLES = 4;

endpackage
