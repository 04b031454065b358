// Drives rx_ctrl's PRBS7 checker directly with zeros, PRBS7, one wrong bit and a lost signal.
`timescale 1ps/1ps

module rx_ctrl_checker_tb;

  logic              clk_250 = 1'b0;
  logic              word_clk = 1'b0;
  logic              rstn = 1'b0;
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
  always #2000 clk_250 = ~clk_250;
  always @(posedge clk_250) word_clk <= ~word_clk;

  // SOURCE
  logic [6:0] prbs = 7'h7f;

  function automatic logic [63:0] prbs_word();
    logic [63:0] word;
    logic        bit_now;
    for (int i = 0; i < 64; i++) begin
      bit_now = prbs[6] ^ prbs[5];
      prbs    = {prbs[5:0], bit_now};
      word[i] = bit_now;
    end
    return word;
  endfunction

  // WORDS AND WATCH
  int lock_cycles, lock_rises;
  logic lock_before;

  task automatic words(input int count, input int kind, input int flip);
    for (int n = 0; n < count; n++) begin
      @(negedge clk_250);
      if (kind == 0) data = '0;
      else begin
        data = prbs_word();
        if (n == flip) data[20] = ~data[20];
      end
      lock_before = dut.prbs_lock;
      @(posedge clk_250);
      #1;
      lock_cycles += dut.prbs_lock;
      lock_rises  += dut.prbs_lock && !lock_before;
    end
  endtask

  task automatic report(input string name);
    $display("%s_lock = %0d", name, dut.prbs_lock);
    $display("%s_errors = %0d", name, dut.prbs_errors);
    $display("%s_lock_cycles = %0d", name, lock_cycles);
    $display("%s_lock_rises = %0d", name, lock_rises);
    lock_cycles = 0;
    lock_rises  = 0;
  endtask

  initial begin
    lock_cycles = 0;
    lock_rises  = 0;
    repeat (4) @(posedge clk_250);
    @(negedge clk_250) rstn = 1'b1;

    words(200, 0, -1);
    report("zeros");
    words(100, 1, -1);
    report("prbs");
    words(100, 1, 50);
    report("flip");
    words(200, 0, -1);
    report("lost");
    $finish;
  end

endmodule
