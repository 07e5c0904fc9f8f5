`timescale 1ns / 1ps

module sync_tb;

  logic clk = 1'b0;
  logic reset_n = 1'b0;
  logic [7:0] in = 8'h00;
  logic [7:0] out;
  int mixed = 0;
  int late = 0;
  int changes = 0;

  simq_sync #(
      .WIDTH(8)
  ) dut (
      .clk,
      .reset_n,
      .in,
      .out
  );

  always #5 clk = ~clk;

  // every bit flips at once, and stays for 3 cycles, enough for one cycle of slip
  initial begin
    #12 reset_n = 1'b1;
    for (int k = 0; k < 200; k++) begin
      @(negedge clk) in = ~in;
      changes++;
      repeat (3) begin
        @(negedge clk);
        if (out != in && out != ~in) mixed++;
      end
      if (out != in) late++;
    end
    $display("changes = %0d", changes);
    $display("mixed = %0d", mixed);
    $display("late = %0d", late);
    $finish;
  end

endmodule
