// Trains the receive lane: latch offsets, gain, CTLE boost and the first DFE tap.
`timescale 1ps/1ps

module rx_ctrl
  import rx_ctrl_pkg::*;
#(
  parameter int ERR_E_BIT = 6,             // slot in data of the bit that err_e was sampled on
  parameter int ERR_O_BIT = 7              // and of err_o's
) (
  input  logic              clk_250,
  input  logic              rstn,
  input  logic [63:0]       data,
  input  logic              err_e,
  input  logic              err_o,
  output logic [5:0]        vga_code,
  output logic              att,
  output logic [2:0]        ctle_code,
  output logic              mute,
  output logic [4:0]        h1_code,
  output logic signed [5:0] trim_de, trim_do, trim_ee, trim_eo,
  output logic [5:0]        dlev_code,
  input  logic              word_clk,
  input  logic [7:0]        reg_addr,
  input  logic [15:0]       reg_wdata,
  input  logic              reg_we,
  output logic [15:0]       reg_rdata,
  output logic [2:0]        state,
  output logic [3:0]        status,
  output logic              cal_fail,
  output logic              railed,
  output logic              ready
);

  localparam logic [2:0] CAL = 3'd0, AGC_RUN = 3'd1, AGC_ISO = 3'd2, PICK = 3'd3,
                         AGC = 3'd4, DFE = 3'd5, READY = 3'd6, FAIL = 3'd7;

  localparam logic [3:0] STATUS_OK = 4'd0, STATUS_TRIM_FAIL = 4'd8,
                         STATUS_RAILED_HIGH = 4'd12, STATUS_RAILED_LOW = 4'd13,
                         STATUS_BACK_OFF_LIMIT = 4'd14;

  localparam int DATA_WINDOW   = 16;        // cycles of 32 bits
  localparam int ERROR_WINDOW  = 64;        // cycles of one bit

  // VGA gain in 1/8 dB above code 0, from a gain proportional to 23 + 2k.
  function automatic logic [7:0] vga_gain(input logic [5:0] code);
    case (code)
       0: vga_gain =   0;   1: vga_gain =   6;   2: vga_gain =  11;   3: vga_gain =  16;
       4: vga_gain =  21;   5: vga_gain =  25;   6: vga_gain =  29;   7: vga_gain =  33;
       8: vga_gain =  37;   9: vga_gain =  40;  10: vga_gain =  43;  11: vga_gain =  47;
      12: vga_gain =  50;  13: vga_gain =  53;  14: vga_gain =  55;  15: vga_gain =  58;
      16: vga_gain =  61;  17: vga_gain =  63;  18: vga_gain =  65;  19: vga_gain =  68;
      20: vga_gain =  70;  21: vga_gain =  72;  22: vga_gain =  74;  23: vga_gain =  76;
      24: vga_gain =  78;  25: vga_gain =  80;  26: vga_gain =  82;  27: vga_gain =  84;
      28: vga_gain =  86;  29: vga_gain =  87;  30: vga_gain =  89;  31: vga_gain =  91;
      32: vga_gain =  92;  33: vga_gain =  94;  34: vga_gain =  96;  35: vga_gain =  97;
      36: vga_gain =  99;  37: vga_gain = 100;  38: vga_gain = 101;  39: vga_gain = 103;
      40: vga_gain = 104;  41: vga_gain = 106;  42: vga_gain = 107;  43: vga_gain = 108;
      44: vga_gain = 109;  45: vga_gain = 111;  46: vga_gain = 112;  47: vga_gain = 113;
      48: vga_gain = 114;  49: vga_gain = 115;  50: vga_gain = 117;  51: vga_gain = 118;
      52: vga_gain = 119;  53: vga_gain = 120;  54: vga_gain = 121;  55: vga_gain = 122;
      56: vga_gain = 123;  57: vga_gain = 124;  58: vga_gain = 125;  59: vga_gain = 126;
      60: vga_gain = 127;  61: vga_gain = 128;  62: vga_gain = 129;  default: vga_gain = 130;
    endcase
  endfunction

  // RESET SYNCHRONISERS
  logic [1:0] reset_250_pipe, reset_word_pipe;
  logic       reset_250_n, reset_word_n;

  always_ff @(posedge clk_250 or negedge rstn) begin
    if (!rstn) reset_250_pipe <= '0;
    else       reset_250_pipe <= {reset_250_pipe[0], 1'b1};
  end

  always_ff @(posedge word_clk or negedge rstn) begin
    if (!rstn) reset_word_pipe <= '0;
    else       reset_word_pipe <= {reset_word_pipe[0], 1'b1};
  end

  assign reset_250_n  = reset_250_pipe[1];
  assign reset_word_n = reset_word_pipe[1];

  // REGISTERS ON WORD_CLK
  logic [5:0]         dlev_target;
  logic [5:0]         vga_start;
  logic               att_start;
  logic [5:0]         jump_to_att0, jump_to_att1;
  logic [2:0]         ctle_middle;
  logic [4:0]         vga_step, h1_step;
  logic [3:0]         pass_log2;
  logic [15:0]        agc_cycles, dfe_cycles;
  logic signed [15:0] pick_threshold [7];
  logic [15:0]        timeout [6];
  logic [5:0]         back_off_step, target_min, target_max;
  logic [3:0]         back_off_limit;
  logic [7:0]         att_step;               // 1/8 dB
  logic [5:0]         att_floor;              // lowest fine code used at att 0
  logic               retrain_toggle, prbs_clear_toggle;

  logic signed [15:0] run_gain, iso_gain;
  logic [15:0]        prbs_errors;
  logic               prbs_lock;
  logic signed [5:0]  trim [4];
  logic [3:0]         back_offs;

  always_ff @(posedge word_clk or negedge reset_word_n) begin
    if (!reset_word_n) begin
      dlev_target       <= 6'(DLEV_TARGET);
      vga_start         <= 6'(VGA_START);
      att_start         <= 1'(ATT_START);
      jump_to_att0      <= 6'(JUMP_TO_ATT0);
      jump_to_att1      <= 6'(JUMP_TO_ATT1);
      ctle_middle       <= 3'(CTLE_MIDDLE);
      vga_step          <= 5'(VGA_STEP);
      h1_step           <= 5'(H1_STEP);
      pass_log2         <= 4'(PASS_LOG2);
      agc_cycles        <= 16'(AGC_CYCLES);
      dfe_cycles        <= 16'(DFE_CYCLES);
      pick_threshold[0] <= 16'(PICK_THRESHOLD_0);
      pick_threshold[1] <= 16'(PICK_THRESHOLD_1);
      pick_threshold[2] <= 16'(PICK_THRESHOLD_2);
      pick_threshold[3] <= 16'(PICK_THRESHOLD_3);
      pick_threshold[4] <= 16'(PICK_THRESHOLD_4);
      pick_threshold[5] <= 16'(PICK_THRESHOLD_5);
      pick_threshold[6] <= 16'(PICK_THRESHOLD_6);
      timeout[0]        <= 16'(TIMEOUT_0);
      timeout[1]        <= 16'(TIMEOUT_1);
      timeout[2]        <= 16'(TIMEOUT_2);
      timeout[3]        <= 16'(TIMEOUT_3);
      timeout[4]        <= 16'(TIMEOUT_4);
      timeout[5]        <= 16'(TIMEOUT_5);
      back_off_step     <= 6'(BACK_OFF_STEP);
      target_min        <= 6'(TARGET_MIN);
      target_max        <= 6'(TARGET_MAX);
      back_off_limit    <= 4'(BACK_OFF_LIMIT);
      att_step          <= 8'(ATT_STEP);
      att_floor         <= 6'(ATT_FLOOR);
      retrain_toggle    <= 1'b0;
      prbs_clear_toggle <= 1'b0;
    end else if (reg_we) begin
      case (reg_addr)
        8'h00: if (reg_wdata[0]) retrain_toggle <= ~retrain_toggle;
        8'h08: prbs_clear_toggle <= ~prbs_clear_toggle;
        8'h10: dlev_target <= reg_wdata[5:0];
        8'h11: begin
          vga_start <= reg_wdata[5:0];
          att_start <= reg_wdata[8];
        end
        8'h12: begin
          jump_to_att0 <= reg_wdata[5:0];
          jump_to_att1 <= reg_wdata[13:8];
        end
        8'h13: ctle_middle <= reg_wdata[2:0];
        8'h14: begin
          vga_step <= reg_wdata[4:0];
          h1_step  <= reg_wdata[12:8];
        end
        8'h15: pass_log2  <= reg_wdata[3:0];
        8'h16: agc_cycles <= reg_wdata;
        8'h17: dfe_cycles <= reg_wdata;
        8'h18, 8'h19, 8'h1a, 8'h1b, 8'h1c, 8'h1d, 8'h1e:
          pick_threshold[reg_addr[2:0]] <= reg_wdata;
        8'h20, 8'h21, 8'h22, 8'h23, 8'h24, 8'h25:
          timeout[reg_addr[2:0]] <= reg_wdata;
        8'h26: begin
          back_off_step <= reg_wdata[5:0];
          target_min    <= reg_wdata[13:8];
        end
        8'h27: begin
          target_max     <= reg_wdata[5:0];
          back_off_limit <= reg_wdata[11:8];
        end
        8'h28: begin
          att_step  <= reg_wdata[7:0];
          att_floor <= reg_wdata[13:8];
        end
        default: ;
      endcase
    end
  end

  // Values from the clk_250 side are read directly. word_clk is divided from clk_250, so
  // the flow must declare it as a generated clock and time the crossing.
  always_ff @(posedge word_clk or negedge reset_word_n) begin
    if (!reset_word_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        8'h01: reg_rdata <= {4'd0, status, 1'b0, prbs_lock, railed, cal_fail, ready, state};
        8'h02: reg_rdata <= {h1_code, ctle_code, mute, att, vga_code};
        8'h03: reg_rdata <= {10'd0, dlev_code};
        8'h04: reg_rdata <= {2'd0, trim[1], 2'd0, trim[0]};
        8'h05: reg_rdata <= {2'd0, trim[3], 2'd0, trim[2]};
        8'h06: reg_rdata <= run_gain;
        8'h07: reg_rdata <= iso_gain;
        8'h08: reg_rdata <= prbs_errors;
        8'h09: reg_rdata <= {12'd0, back_offs};
        8'h10: reg_rdata <= {10'd0, dlev_target};
        8'h11: reg_rdata <= {7'd0, att_start, 2'd0, vga_start};
        8'h12: reg_rdata <= {2'd0, jump_to_att1, 2'd0, jump_to_att0};
        8'h13: reg_rdata <= {13'd0, ctle_middle};
        8'h14: reg_rdata <= {3'd0, h1_step, 3'd0, vga_step};
        8'h15: reg_rdata <= {12'd0, pass_log2};
        8'h16: reg_rdata <= agc_cycles;
        8'h17: reg_rdata <= dfe_cycles;
        8'h18, 8'h19, 8'h1a, 8'h1b, 8'h1c, 8'h1d, 8'h1e:
          reg_rdata <= pick_threshold[reg_addr[2:0]];
        8'h20, 8'h21, 8'h22, 8'h23, 8'h24, 8'h25:
          reg_rdata <= timeout[reg_addr[2:0]];
        8'h26: reg_rdata <= {2'd0, target_min, 2'd0, back_off_step};
        8'h27: reg_rdata <= {4'd0, back_off_limit, 2'd0, target_max};
        8'h28: reg_rdata <= {2'd0, att_floor, att_step};
        default: reg_rdata <= '0;
      endcase
    end
  end

  // ACTIONS INTO CLK_250
  logic [2:0] retrain_sync, prbs_clear_sync;
  logic       retrain_pulse, prbs_clear_pulse;

  always_ff @(posedge clk_250 or negedge reset_250_n) begin
    if (!reset_250_n) begin
      retrain_sync    <= '0;
      prbs_clear_sync <= '0;
    end else begin
      retrain_sync    <= {retrain_sync[1:0], retrain_toggle};
      prbs_clear_sync <= {prbs_clear_sync[1:0], prbs_clear_toggle};
    end
  end

  assign retrain_pulse    = retrain_sync[2] ^ retrain_sync[1];
  assign prbs_clear_pulse = prbs_clear_sync[2] ^ prbs_clear_sync[1];

  // INPUT CAPTURE
  logic [63:0] data_q;
  logic        err_e_q, err_o_q;
  logic        last_bit;                  // data_q[63] of the cycle before

  always_ff @(posedge clk_250 or negedge reset_250_n) begin
    if (!reset_250_n) begin
      data_q   <= '0;
      err_e_q  <= 1'b0;
      err_o_q  <= 1'b0;
      last_bit <= 1'b0;
    end else begin
      data_q   <= data;
      err_e_q  <= err_e;
      err_o_q  <= err_o;
      last_bit <= data_q[63];
    end
  end

  // ERROR SAMPLE QUALIFICATION
  // stream[i + 1] is data_q[i], so a paired bit at position p has its neighbours at p and p + 2.
  logic [65:0] stream;
  logic [1:0]  error_bit, paired_bit, before_bit, after_bit, qualified;

  assign stream     = {data[0], data_q, last_bit};
  assign error_bit  = {err_o_q, err_e_q};
  assign paired_bit = {stream[ERR_O_BIT + 1], stream[ERR_E_BIT + 1]};
  assign before_bit = {stream[ERR_O_BIT], stream[ERR_E_BIT]};
  assign after_bit  = {stream[ERR_O_BIT + 2], stream[ERR_E_BIT + 2]};

  always_comb begin
    case (state)
      AGC_RUN:         qualified = before_bit & paired_bit & after_bit;
      AGC_ISO:         qualified = ~before_bit & paired_bit & ~after_bit;
      AGC, DFE, READY: qualified = paired_bit;
      default:         qualified = 2'b00;
    endcase
  end

  // LOOP VOTES
  logic signed [2:0] vga_votes, h1_votes;
  logic [1:0]        sample_count;

  always_comb begin
    vga_votes    = 3'sd0;
    h1_votes     = 3'sd0;
    sample_count = 2'd0;
    for (int p = 0; p < 2; p++) begin
      if (qualified[p]) begin
        sample_count = sample_count + 2'd1;
        vga_votes    = error_bit[p] ? vga_votes - 3'sd1 : vga_votes + 3'sd1;
        h1_votes     = (error_bit[p] == before_bit[p]) ? h1_votes + 3'sd1 : h1_votes - 3'sd1;
      end
    end
  end

  // VGA LOOP
  logic signed [6:0] vga_acc, vga_total, vga_limit;
  logic [5:0]        vga_next;
  logic              att_next, vga_stepped, rail_high, rail_low;

  always_comb begin
    vga_limit   = (vga_step == 5'd0) ? 7'sd1 : $signed({2'b00, vga_step});
    vga_total   = vga_acc + 7'(vga_votes);
    vga_next    = vga_code;
    att_next    = att;
    vga_stepped = 1'b0;
    rail_high   = 1'b0;
    rail_low    = 1'b0;
    if (vga_total >= vga_limit) begin
      vga_stepped = 1'b1;
      if (vga_code != 6'd63) begin
        vga_next = vga_code + 6'd1;
      end else if (att) begin
        att_next = 1'b0;
        vga_next = jump_to_att0;
      end else begin
        rail_high = 1'b1;
      end
    end else if (vga_total <= -vga_limit) begin
      vga_stepped = 1'b1;
      // att_floor is unsigned, so code 0 at att 0 always goes to the taps
      if (!att && vga_code <= att_floor) begin
        att_next = 1'b1;
        vga_next = jump_to_att1;
      end else if (vga_code != 6'd0) begin
        vga_next = vga_code - 6'd1;
      end else begin
        rail_low = 1'b1;
      end
    end
  end

  // H1 LOOP
  logic signed [6:0] h1_acc, h1_total, h1_limit;
  logic [4:0]        h1_next;
  logic              h1_stepped;

  always_comb begin
    h1_limit   = (h1_step == 5'd0) ? 7'sd1 : $signed({2'b00, h1_step});
    h1_total   = h1_acc + 7'(h1_votes);
    h1_next    = h1_code;
    h1_stepped = 1'b0;
    if (h1_total >= h1_limit) begin
      h1_stepped = 1'b1;
      if (h1_code != 5'd31) h1_next = h1_code + 5'd1;
    end else if (h1_total <= -h1_limit) begin
      h1_stepped = 1'b1;
      if (h1_code != 5'd0) h1_next = h1_code - 5'd1;
    end
  end

  // GAIN AVERAGE OVER THE LAST QUARTER OF A PASS
  logic [3:0]          pass_shift;
  logic [15:0]         pass_length, window_start, pass_samples;
  logic [16:0]         second_sample;
  logic signed [10:0]  gain_now;
  logic signed [27:0]  gain_sum, gain_sum_next;
  logic signed [15:0]  gain_average;
  logic [1:0]          window_samples;
  logic                pass_end;

  always_comb begin
    pass_shift     = (pass_log2 < 4'd4) ? 4'd4 : pass_log2;
    pass_length    = 16'd1 << pass_shift;
    window_start   = pass_length - (pass_length >> 2);
    second_sample  = {1'b0, pass_samples} + 17'd1;
    gain_now       = $signed({3'b000, vga_gain(vga_code)}) - (att ? $signed({3'b000, att_step}) : 11'sd0);
    window_samples = 2'd0;
    if (sample_count != 2'd0 && pass_samples >= window_start && pass_samples < pass_length)
      window_samples = window_samples + 2'd1;
    if (sample_count == 2'd2 && second_sample >= {1'b0, window_start} && second_sample < {1'b0, pass_length})
      window_samples = window_samples + 2'd1;
    gain_sum_next  = gain_sum + gain_now * $signed({1'b0, window_samples});
    gain_average   = 16'(gain_sum_next >>> (pass_shift - 4'd2));
    pass_end       = ({1'b0, pass_samples} + {15'd0, sample_count}) >= {1'b0, pass_length};
  end

  // CTLE PICK
  logic signed [15:0] gain_difference;
  logic [2:0]         picked_ctle;

  always_comb begin
    gain_difference = iso_gain - run_gain;
    picked_ctle     = 3'd0;
    for (int i = 0; i < 7; i++)
      if (gain_difference > pick_threshold[i]) picked_ctle = picked_ctle + 3'd1;
  end

  // TRIM WALKS
  // Latches 0 to 3 are the even and odd data latches and the even and odd error latches.
  logic [5:0] ones_even, ones_odd;
  logic [5:0] ones_now [4];
  logic [6:0] walk_count [4];
  logic [9:0] walk_ones [4];
  logic [9:0] walk_total [4];
  logic [8:0] walk_deviation [4];         // distance from half of the window
  logic [8:0] walk_last_deviation [4];
  logic [3:0] walk_started, walk_up, walk_done, walk_failed;
  logic [3:0] window_end, window_high, window_balanced;

  always_comb begin
    ones_even = '0;
    ones_odd  = '0;
    for (int i = 0; i < 32; i++) begin
      ones_even = ones_even + {5'd0, data_q[2 * i]};
      ones_odd  = ones_odd + {5'd0, data_q[2 * i + 1]};
    end
    ones_now[0] = ones_even;
    ones_now[1] = ones_odd;
    ones_now[2] = {5'd0, err_e_q};
    ones_now[3] = {5'd0, err_o_q};
    for (int i = 0; i < 4; i++) begin
      walk_total[i]      = walk_ones[i] + {4'd0, ones_now[i]};
      window_end[i]      = (i < 2) ? (walk_count[i] == 7'(SETTLE_CYCLES + DATA_WINDOW - 1))
                                   : (walk_count[i] == 7'(SETTLE_CYCLES + ERROR_WINDOW - 1));
      window_high[i]     = (i < 2) ? (walk_total[i] > 10'd256) : (walk_total[i] > 10'd32);
      window_balanced[i] = (i < 2) ? (walk_total[i] == 10'd256) : (walk_total[i] == 10'd32);
      if (i < 2) walk_deviation[i] = window_high[i] ? 9'(walk_total[i] - 10'd256) : 9'(10'd256 - walk_total[i]);
      else       walk_deviation[i] = window_high[i] ? 9'(walk_total[i] - 10'd32) : 9'(10'd32 - walk_total[i]);
    end
  end

  // A positive trim raises the latch threshold, so a window above half steps the trim up.
  // Trims survive a retrain, so the walk starts again from the values found before.
  always_ff @(posedge clk_250 or negedge reset_250_n) begin
    if (!reset_250_n) begin
      for (int i = 0; i < 4; i++) begin
        trim[i]                <= '0;
        walk_count[i]          <= '0;
        walk_ones[i]           <= '0;
        walk_last_deviation[i] <= '0;
      end
      walk_started <= '0;
      walk_up      <= '0;
      walk_done    <= '0;
      walk_failed  <= '0;
    end else if (retrain_pulse || state != CAL) begin
      for (int i = 0; i < 4; i++) begin
        walk_count[i]          <= '0;
        walk_ones[i]           <= '0;
        walk_last_deviation[i] <= '0;
      end
      walk_started <= '0;
      walk_up      <= '0;
      walk_done    <= '0;
      walk_failed  <= '0;
    end else begin
      for (int i = 0; i < 4; i++) begin
        if (!walk_done[i] && !walk_failed[i]) begin
          if (!window_end[i]) begin
            walk_count[i] <= walk_count[i] + 7'd1;
            if (walk_count[i] >= 7'(SETTLE_CYCLES))
              walk_ones[i] <= walk_total[i];
          end else begin
            walk_count[i]          <= '0;
            walk_ones[i]           <= '0;
            walk_last_deviation[i] <= walk_deviation[i];
            if (window_balanced[i]) begin
              walk_done[i] <= 1'b1;
            end else if (walk_started[i] && walk_up[i] != window_high[i]) begin
              // Crossed: keep whichever of the last two codes was nearer to half, the higher
              // one on a tie, so a walk from either side ends on the same code.
              walk_done[i] <= 1'b1;
              if (walk_last_deviation[i] < walk_deviation[i] ||
                  (walk_last_deviation[i] == walk_deviation[i] && !walk_up[i]))
                trim[i] <= walk_up[i] ? trim[i] - 6'sd1 : trim[i] + 6'sd1;
            end else if (walk_started[i] ? walk_up[i] : window_high[i]) begin
              walk_started[i] <= 1'b1;
              walk_up[i]      <= 1'b1;
              if (trim[i] == 6'sd31) walk_failed[i] <= 1'b1;
              else                   trim[i] <= trim[i] + 6'sd1;
            end else begin
              walk_started[i] <= 1'b1;
              walk_up[i]      <= 1'b0;
              if (trim[i] == -6'sd32) walk_failed[i] <= 1'b1;
              else                    trim[i] <= trim[i] - 6'sd1;
            end
          end
        end
      end
    end
  end

  assign trim_de = trim[0];
  assign trim_do = trim[1];
  assign trim_ee = trim[2];
  assign trim_eo = trim[3];

  logic [3:0] failed_latch_status;

  always_comb begin
    failed_latch_status = STATUS_TRIM_FAIL;
    for (int i = 3; i >= 0; i--)
      if (walk_failed[i]) failed_latch_status = STATUS_TRIM_FAIL + 4'(i);
  end

  // TARGET BACK-OFF
  // A pass that rails with no att step left moves the dlev target, which is dlev_code itself
  // from AGC_RUN on, and both passes start again so that PICK compares them at one target.
  logic [6:0] target_step;
  logic [5:0] target_next;
  logic       back_off, back_off_spent;

  always_comb begin
    target_step = (back_off_step == 6'd0) ? 7'd1 : {1'b0, back_off_step};
    if (rail_high)
      target_next = ({1'b0, dlev_code} >= {1'b0, target_min} + target_step)
                    ? 6'({1'b0, dlev_code} - target_step) : target_min;
    else
      target_next = ({1'b0, dlev_code} + target_step <= {1'b0, target_max})
                    ? 6'({1'b0, dlev_code} + target_step) : target_max;
    back_off       = (state == AGC_RUN || state == AGC_ISO) &&
                     ((rail_high && dlev_code > target_min) || (rail_low && dlev_code < target_max));
    back_off_spent = back_offs >= back_off_limit;
  end

  // SEQUENCER
  logic [21:0] state_cycles;
  logic        timed_out;
  logic        loops_on;

  always_comb begin
    timed_out = 1'b0;
    if (state < READY)
      timed_out = (timeout[state] != 16'd0) && (state_cycles == {timeout[state], 6'd0});
    loops_on = (state == AGC_RUN) || (state == AGC_ISO) || (state == AGC) ||
               (state == DFE) || (state == READY);
  end

  always_ff @(posedge clk_250 or negedge reset_250_n) begin
    if (!reset_250_n) begin
      state        <= CAL;
      status       <= STATUS_OK;
      cal_fail     <= 1'b0;
      railed       <= 1'b0;
      ready        <= 1'b0;
      state_cycles <= '0;
      vga_code     <= 6'(VGA_START);
      att          <= 1'(ATT_START);
      ctle_code    <= 3'(CTLE_MIDDLE);
      mute         <= 1'b1;
      h1_code      <= '0;
      dlev_code    <= '0;
      back_offs    <= '0;
      vga_acc      <= '0;
      h1_acc       <= '0;
      pass_samples <= '0;
      gain_sum     <= '0;
      run_gain     <= '0;
      iso_gain     <= '0;
    end else if (retrain_pulse) begin
      state        <= CAL;
      status       <= STATUS_OK;
      cal_fail     <= 1'b0;
      railed       <= 1'b0;
      ready        <= 1'b0;
      state_cycles <= '0;
      vga_code     <= vga_start;
      att          <= att_start;
      ctle_code    <= ctle_middle;
      mute         <= 1'b1;
      h1_code      <= '0;
      dlev_code    <= '0;
      back_offs    <= '0;
      vga_acc      <= '0;
      h1_acc       <= '0;
      pass_samples <= '0;
      gain_sum     <= '0;
    end else if (timed_out) begin
      state  <= FAIL;
      status <= 4'(state) + 4'd1;
      ready  <= 1'b0;
    end else begin
      if (state_cycles != '1) state_cycles <= state_cycles + 22'd1;

      // vga loop, and h1 from DFE on
      if (loops_on) begin
        vga_acc  <= vga_stepped ? 7'sd0 : vga_total;
        vga_code <= vga_next;
        att      <= att_next;
        if ((rail_high || rail_low) && !back_off) begin
          railed <= 1'b1;
          if (status == STATUS_OK) status <= rail_high ? STATUS_RAILED_HIGH : STATUS_RAILED_LOW;
        end
      end
      if (state == DFE || state == READY) begin
        h1_acc  <= h1_stepped ? 7'sd0 : h1_total;
        h1_code <= h1_next;
      end

      case (state)
        CAL: begin
          if (walk_failed != 4'd0) begin
            state    <= FAIL;
            status   <= failed_latch_status;
            cal_fail <= 1'b1;
          end else if (walk_done == 4'hf) begin
            state        <= AGC_RUN;
            state_cycles <= '0;
            mute         <= 1'b0;
            dlev_code    <= dlev_target;
            ctle_code    <= ctle_middle;
            vga_code     <= vga_start;
            att          <= att_start;
            vga_acc      <= '0;
            pass_samples <= '0;
            gain_sum     <= '0;
          end
        end

        AGC_RUN, AGC_ISO: begin
          pass_samples <= pass_samples + {14'd0, sample_count};
          gain_sum     <= gain_sum_next;
          if (back_off && back_off_spent) begin
            state  <= FAIL;
            status <= STATUS_BACK_OFF_LIMIT;
          end else if (back_off) begin
            state        <= AGC_RUN;
            state_cycles <= '0;
            dlev_code    <= target_next;
            back_offs    <= back_offs + 4'd1;
            pass_samples <= '0;
            gain_sum     <= '0;
          end else if (pass_end) begin
            state        <= (state == AGC_RUN) ? AGC_ISO : PICK;
            state_cycles <= '0;
            pass_samples <= '0;
            gain_sum     <= '0;
            if (state == AGC_RUN) run_gain <= gain_average;
            else                  iso_gain <= gain_average;
          end
        end

        PICK: begin
          state        <= AGC;
          state_cycles <= '0;
          ctle_code    <= picked_ctle;
        end

        AGC: begin
          if (state_cycles + 22'd1 >= {6'd0, agc_cycles}) begin
            state        <= DFE;
            state_cycles <= '0;
            h1_acc       <= '0;
          end
        end

        DFE: begin
          if (state_cycles + 22'd1 >= {6'd0, dfe_cycles}) begin
            state        <= READY;
            state_cycles <= '0;
            ready        <= 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

  // PRBS7 CHECKER
  // Each bit is predicted from the bits 6 and 7 before it, so one wrong bit gives three mismatches.
  // A word with more than 8 mismatches drops the lock and is not counted.
  // A run of zeros predicts itself, but PRBS7 never has seven zeros in a row, so a bit that
  // ends such a run is an error. Its word clears the count towards lock and drops a lock
  // after its errors are counted, so a dead lane never reads back as locked.
  logic [6:0]  prbs_history;              // data_q[63:57] of the cycle before
  logic [70:0] prbs_stream;
  logic [63:0] prbs_mismatch, prbs_zero_run;
  logic [6:0]  mismatch_count, fail_count;
  logic        zero_run;
  logic [1:0]  clean_words;
  logic [16:0] prbs_sum;

  always_comb begin
    prbs_stream    = {data_q, prbs_history};
    mismatch_count = '0;
    fail_count     = '0;
    for (int j = 0; j < 64; j++) begin
      prbs_mismatch[j] = prbs_stream[j + 7] ^ prbs_stream[j + 1] ^ prbs_stream[j];
      prbs_zero_run[j] = prbs_stream[j + 7 -: 7] == 7'd0;
      mismatch_count   = mismatch_count + {6'd0, prbs_mismatch[j]};
      fail_count       = fail_count + {6'd0, prbs_mismatch[j] | prbs_zero_run[j]};
    end
    zero_run = prbs_zero_run != 64'd0;
    prbs_sum = {1'b0, prbs_errors} + {10'd0, fail_count};
  end

  always_ff @(posedge clk_250 or negedge reset_250_n) begin
    if (!reset_250_n) begin
      prbs_history <= '0;
      prbs_lock    <= 1'b0;
      clean_words  <= '0;
      prbs_errors  <= '0;
    end else begin
      prbs_history <= data_q[63:57];
      if (!prbs_lock) begin
        if (fail_count != 7'd0) clean_words <= '0;
        else if (clean_words == 2'd3) prbs_lock <= 1'b1;
        else clean_words <= clean_words + 2'd1;
      end else if (zero_run || mismatch_count > 7'd8) begin
        prbs_lock   <= 1'b0;
        clean_words <= '0;
      end
      if (prbs_clear_pulse)
        prbs_errors <= '0;
      else if (prbs_lock && (zero_run || mismatch_count <= 7'd8))
        prbs_errors <= prbs_sum[16] ? 16'hffff : prbs_sum[15:0];
    end
  end

endmodule
