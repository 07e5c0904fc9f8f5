`timescale 1ns / 1ps

module simq_watchdog #(
    parameter int MISSING_CYCLES = 50
) (
    input  logic       pclk,
    input  logic       reset_n,
    input  logic       enable,
    input  logic [1:0] heartbeat,
    output logic       missing
);

  localparam int COUNT_WIDTH = $clog2(MISSING_CYCLES + 1);

  logic [1:0]             heartbeat_synced;
  logic [1:0]             heartbeat_last;
  logic [COUNT_WIDTH-1:0] quiet_cycles;

  // gray coded, so one bit changes at a time
  simq_sync #(
      .WIDTH(2)
  ) heartbeat_sync (
      .clk(pclk),
      .reset_n(reset_n),
      .in(heartbeat),
      .out(heartbeat_synced)
  );

  always_ff @(posedge pclk or negedge reset_n) begin
    if (!reset_n) begin
      heartbeat_last <= 2'd0;
      quiet_cycles <= '0;
      missing <= 1'b0;
    end else begin
      heartbeat_last <= heartbeat_synced;
      if (!enable || heartbeat_synced != heartbeat_last) begin
        quiet_cycles <= '0;
        missing <= 1'b0;
      end else if (quiet_cycles == COUNT_WIDTH'(MISSING_CYCLES)) begin
        missing <= 1'b1;
      end else begin
        quiet_cycles <= quiet_cycles + 1'b1;
      end
    end
  end

endmodule
