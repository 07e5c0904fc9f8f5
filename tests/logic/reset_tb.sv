`timescale 1ns / 1ps

module reset_tb;

  localparam int OUTPUT_BITS = 32 + 2 + 3 + 4 + 1 + 1 + 1 + 3 + 1 + 1 + 1;

  logic pclk = 1'b0;
  logic PRESETn;
  logic PSEL = 1'b0;
  logic PENABLE = 1'b0;
  logic PWRITE = 1'b0;
  logic [7:0] PADDR = 8'd0;
  logic [31:0] PWDATA = 32'd0;
  logic clk8 = 1'b0;
  logic clk8_running = 1'b0;
  logic dec = 1'b0;
  logic x_on_dec = 1'b0;

  wire [31:0] PRDATA;
  wire PREADY;
  wire PSLVERR;
  wire [2:0] band;
  wire [3:0] trim;
  wire swap;
  wire preset;
  wire dcc_en;
  wire [2:0] sel;
  wire pd;
  wire locked;
  wire irq;

  wire [OUTPUT_BITS-1:0] outputs = {
    PRDATA, PREADY, PSLVERR, band, trim, swap, preset, dcc_en, sel, pd, locked, irq
  };

  logic [OUTPUT_BITS-1:0] unknown_seen = '0;
  int checks = 0;
  int mismatches = 0;

  simq_logic dut (
      .pclk,
      .PRESETn,
      .PSEL,
      .PENABLE,
      .PWRITE,
      .PADDR,
      .PWDATA,
      .PRDATA,
      .PREADY,
      .PSLVERR,
      .clk8,
      .dec,
      .band,
      .trim,
      .swap,
      .preset,
      .dcc_en,
      .sel,
      .pd,
      .locked,
      .irq
  );

  always #10 pclk = ~pclk;
  always #8 if (clk8_running) clk8 = ~clk8;

  // every output bit, twice a pclk cycle and at every clk8 edge
  always @(pclk or clk8) begin
    for (int k = 0; k < OUTPUT_BITS; k++) begin
      if ($isunknown(outputs[k])) unknown_seen[k] = 1'b1;
    end
  end

  task automatic expect_safe(input logic enabled, input string phase);
    checks++;
    if (preset !== 1'b1 || band !== 3'd4 || trim !== 4'd0 || swap !== 1'b0 || dcc_en !== 1'b0
        || sel !== 3'b000 || pd !== !enabled || locked !== 1'b0 || irq !== 1'b0) begin
      mismatches++;
      $display("mismatch in %s: preset %b band %b trim %b swap %b dcc_en %b sel %b pd %b locked %b irq %b",
               phase, preset, band, trim, swap, dcc_en, sel, pd, locked, irq);
    end
  endtask

  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(posedge pclk);
    #1;
    PSEL = 1'b1;
    PWRITE = 1'b1;
    PADDR = address;
    PWDATA = data;
    @(posedge pclk);
    #1;
    PENABLE = 1'b1;
    @(posedge pclk);
    #1;
    PSEL = 1'b0;
    PENABLE = 1'b0;
    PWRITE = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address);
    @(posedge pclk);
    #1;
    PSEL = 1'b1;
    PADDR = address;
    @(posedge pclk);
    #1;
    PENABLE = 1'b1;
    @(posedge pclk);
    #1;
    PSEL = 1'b0;
    PENABLE = 1'b0;
  endtask

  task automatic read_every_register();
    for (int address = 0; address <= 8'h18; address += 4) apb_read(8'(address));
    apb_read(8'h1C);
  endtask

  initial begin
    if ($test$plusargs("x_on_dec")) x_on_dec = 1'b1;

    // power-up with no clk8
    PRESETn = 1'bx;
    #1 PRESETn = 1'b0;
    #200 expect_safe(1'b0, "reset without clk8");
    PRESETn = 1'b1;
    #200 expect_safe(1'b0, "after reset without clk8");
    read_every_register();
    apb_write(8'h04, 32'h1);
    #200 expect_safe(1'b1, "enabled without clk8");

    // clk8 starts, then a start with the loop's decision held
    clk8_running = 1'b1;
    #1000 expect_safe(1'b1, "enabled with clk8");
    if (x_on_dec) dec = 1'bx;
    apb_write(8'h04, 32'h3);
    #20000 read_every_register();

    // disable and stop clk8 mid-sequence
    apb_write(8'h04, 32'h1);
    apb_write(8'h04, 32'h3);
    #3000 clk8_running = 1'b0;
    apb_write(8'h04, 32'h0);
    #2000 expect_safe(1'b0, "disabled without clk8");
    read_every_register();

    // reset with clk8 running
    clk8_running = 1'b1;
    apb_write(8'h04, 32'h3);
    #3000 PRESETn = 1'b0;
    #200 expect_safe(1'b0, "reset with clk8");
    PRESETn = 1'b1;
    #1000 expect_safe(1'b0, "after reset with clk8");
    read_every_register();

    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $display("reset_mismatches = %0d", mismatches);
    $display("reset_checks = %0d", checks);
    for (int k = 0; k < OUTPUT_BITS; k++) begin
      if (unknown_seen[k]) $display("unknown output bit %0d", k);
    end
    $finish;
  end

endmodule
