`timescale 1ns / 1ps

module simq_handshake (
    input  logic source_clk,
    input  logic source_reset_n,
    input  logic send,
    output logic pending,

    input  logic target_clk,
    input  logic target_reset_n,
    input  logic ready,
    output logic pulse
);

  logic request;
  logic waiting;
  logic taken;
  logic request_synced;
  logic taken_synced;

  simq_sync request_sync (
      .clk(target_clk),
      .reset_n(target_reset_n),
      .in(request),
      .out(request_synced)
  );

  simq_sync taken_sync (
      .clk(source_clk),
      .reset_n(source_reset_n),
      .in(taken),
      .out(taken_synced)
  );

  // a send while one is in flight is merged into the next toggle
  always_ff @(posedge source_clk or negedge source_reset_n) begin
    if (!source_reset_n) begin
      request <= 1'b0;
      waiting <= 1'b0;
    end else if (request == taken_synced && (send || waiting)) begin
      request <= ~request;
      waiting <= 1'b0;
    end else if (send) begin
      waiting <= 1'b1;
    end
  end

  assign pending = waiting || (request != taken_synced);

  // the target holds a request until it is ready for it
  always_ff @(posedge target_clk or negedge target_reset_n) begin
    if (!target_reset_n) taken <= 1'b0;
    else if (pulse) taken <= request_synced;
  end

  assign pulse = ready && (request_synced != taken);

endmodule
