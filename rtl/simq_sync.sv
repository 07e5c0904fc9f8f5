`timescale 1ns / 1ps

module simq_sync #(
    parameter int WIDTH = 1,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] in,
    output logic [WIDTH-1:0] out
);

  logic [WIDTH-1:0] meta;

`ifdef SIMQ_METASTABILITY
  // simulation only: a bit that changes at the sampling edge may resolve either way, so each
  // changed bit is taken one cycle late at random, never twice running
  integer seed = 1;
  logic [WIDTH-1:0] slipped;
  logic [WIDTH-1:0] slip;

  always @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      meta <= RESET_VALUE;
      out <= RESET_VALUE;
      slipped <= '0;
    end else begin
      slip = $random(seed);
      slip = slip & (in ^ meta) & ~slipped;
      meta <= in ^ slip;
      out <= meta;
      slipped <= slip;
    end
  end
`else
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      meta <= RESET_VALUE;
      out  <= RESET_VALUE;
    end else begin
      meta <= in;
      out  <= meta;
    end
  end
`endif

endmodule
