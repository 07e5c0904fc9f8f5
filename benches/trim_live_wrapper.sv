`timescale 1ns / 1ps

module trim_live_wrapper #(
    parameter int BAND = 4,
    parameter int SETTLE = 4,
    parameter int WAIT = 2,
    parameter real PCLK_HALF_NS = 1.0
) (
    input  logic clk8,
    input  logic dec,
    output logic band0,
    output logic band1,
    output logic band2,
    output logic trim0,
    output logic trim1,
    output logic trim2,
    output logic trim3,
    output logic swap,
    output logic preset,
    output logic dcc_en,
    output logic sel0,
    output logic sel1,
    output logic sel2,
    output logic pd,
    output logic trim_done
);

  logic        pclk = 1'b0;
  logic        PRESETn = 1'b0;
  logic        PSEL = 1'b0;
  logic        PENABLE = 1'b0;
  logic        PWRITE = 1'b0;
  logic [ 7:0] PADDR = 8'h00;
  logic [31:0] PWDATA = 32'h0;
  logic [31:0] PRDATA;
  logic        PREADY;
  logic        PSLVERR;

  logic [2:0] band;
  logic [3:0] trim;
  logic [2:0] sel;
  logic       logic_swap;
  logic       logic_preset;
  logic       logic_dcc_en;
  logic       logic_pd;
  logic       locked;
  logic       irq;
  logic       live = 1'b0;

  // pclk stops once the sequence has taken the start, because every event in Icarus forces a
  // time point on the analog side
  initial while (live !== 1'b1) #(PCLK_HALF_NS) pclk = ~pclk;

  // the watchdog's limit is scaled to this pclk, so that it still allows 1 us without clk8
  simq_logic #(
      .MISSING_CYCLES(int'(500.0 / PCLK_HALF_NS))
  ) logic_block (
      .pclk(pclk),
      .PRESETn(PRESETn),
      .PSEL(PSEL),
      .PENABLE(PENABLE),
      .PWRITE(PWRITE),
      .PADDR(PADDR),
      .PWDATA(PWDATA),
      .PRDATA(PRDATA),
      .PREADY(PREADY),
      .PSLVERR(PSLVERR),
      .clk8(clk8),
      .dec(dec),
      .band(band),
      .trim(trim),
      .swap(logic_swap),
      .preset(logic_preset),
      .dcc_en(logic_dcc_en),
      .sel(sel),
      .pd(logic_pd),
      .locked(locked),
      .irq(irq)
  );

  // the core starts from its settled preset, so the waits before the trim search are cut short
  defparam logic_block.ctrl.BIAS_CYCLES = WAIT;
  defparam logic_block.ctrl.ACQUIRE_CYCLES = WAIT;

  task automatic write(input logic [7:0] address, input logic [31:0] data);
    @(posedge pclk);
    PSEL <= 1'b1;
    PWRITE <= 1'b1;
    PADDR <= address;
    PWDATA <= data;
    @(posedge pclk);
    PENABLE <= 1'b1;
    @(posedge pclk);
    PSEL <= 1'b0;
    PENABLE <= 1'b0;
    PWRITE <= 1'b0;
  endtask

  // forced band, one decision a step, short settle and no duty wait
  // the reset is held over two clk8 edges, because the logic's clk8 side is reset through a
  // synchroniser on clk8, which starts only once the core runs
  initial begin
    repeat (2) @(posedge clk8);
    @(posedge pclk);
    PRESETn <= 1'b1;
    write(8'h14, 32'(SETTLE) | (32'd1 << 8));
    write(8'h08, 32'(BAND));
    write(8'h04, 32'b1011);
  end

  // band, preset, dcc_en and pd are held at the core's preset state until the sequence first
  // releases preset, because the reset band and the bias and duty steps would undo the
  // settled vctrl and vdcc
  always @(posedge clk8) if (PRESETn && logic_dcc_en && !logic_preset && !logic_pd) live <= 1'b1;

  assign {band2, band1, band0} = live ? band : 3'(BAND);
  assign {trim3, trim2, trim1, trim0} = trim;
  assign {sel2, sel1, sel0} = sel;
  assign swap = logic_swap;
  assign preset = live ? logic_preset : 1'b0;
  assign dcc_en = live ? logic_dcc_en : 1'b1;
  assign pd = live ? logic_pd : 1'b0;
  assign trim_done = live && sel == 3'b001;

endmodule
