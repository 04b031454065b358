// Holds rx_ctrl in reset with both clocks running, then counts output bits that are X or Z.
`timescale 1ps/1ps

module reset_tb;

  localparam int RESET_CYCLES = 5;
  localparam int OUTPUT_BITS = 72;

  logic              clk_250 = 1'b0;
  logic              word_clk = 1'b0;
  logic              rstn;
  logic [63:0]       data = '0;
  logic              err_e = 1'b0, err_o = 1'b0;
  logic [7:0]        reg_addr = 8'h01;
  logic [15:0]       reg_wdata = '0;
  logic              reg_we = 1'b0;

  logic [5:0]        vga_code, dlev_code;
  logic              att, mute, cal_fail, railed, ready;
  logic [2:0]        ctle_code, state;
  logic [4:0]        h1_code;
  logic signed [5:0] trim_de, trim_do, trim_ee, trim_eo;
  logic [15:0]       reg_rdata;
  logic [3:0]        status;

  rx_ctrl dut (.*);

  // CLOCKS
  // word_clk rises with every second clk_250 rising edge, as from the gearbox.
  always #2000 clk_250 = ~clk_250;
  always @(posedge clk_250) word_clk <= ~word_clk;

  // INPUTS
  // PRBS7 words launched on the falling edge, error bits from the paired data bits.
  logic [6:0] prbs = 7'h7f;

  always @(negedge clk_250) begin
    logic [63:0] word;
    logic        bit_now;
    for (int i = 0; i < 64; i++) begin
      bit_now = prbs[6] ^ prbs[5];
      prbs    = {prbs[5:0], bit_now};
      word[i] = bit_now;
    end
    data  <= word;
    err_e <= word[6];
    err_o <= word[7];
  end

  // Every register address is read in turn after release.
  always @(negedge word_clk) if (rstn) reg_addr <= reg_addr + 8'd1;

  // CHECK
  logic [OUTPUT_BITS-1:0] outputs, unknown;

  assign outputs = {vga_code, att, ctle_code, mute, h1_code, trim_de, trim_do, trim_ee, trim_eo,
                    dlev_code, reg_rdata, state, status, cal_fail, railed, ready};

  initial begin
    unknown = '0;
    #100 rstn = 1'b0;
    repeat (RESET_CYCLES) @(posedge clk_250);
    @(negedge clk_250) rstn = 1'b1;
    repeat (600) begin
      @(negedge clk_250);
      for (int i = 0; i < OUTPUT_BITS; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    end
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
