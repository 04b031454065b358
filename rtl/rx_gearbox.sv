// Pairs two 64-bit cycles of the 250 MHz tree into one 128-bit word at 125 MHz.
`timescale 1ps/1ps

module rx_gearbox (
  input  logic         clk_250,
  input  logic         rstn,
  input  logic [63:0]  data,
  output logic [127:0] word,
  output logic         word_clk
);

  logic [63:0] first_half;
  logic        phase;

  // WORD ASSEMBLY
  // The word changes as word_clk falls, so it is stable for 4 ns on each side of the rising edge.
  always_ff @(posedge clk_250 or negedge rstn) begin
    if (!rstn) begin
      phase      <= 1'b0;
      first_half <= '0;
      word       <= '0;
      word_clk   <= 1'b0;
    end else begin
      phase <= ~phase;
      if (!phase) begin
        first_half <= data;
        word_clk   <= 1'b1;
      end else begin
        word     <= {data, first_half};
        word_clk <= 1'b0;
      end
    end
  end

endmodule
