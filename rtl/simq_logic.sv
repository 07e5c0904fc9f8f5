`timescale 1ns / 1ps

module simq_logic #(
    parameter int MISSING_CYCLES = 50
) (
    input  logic        pclk,
    input  logic        PRESETn,
    input  logic        PSEL,
    input  logic        PENABLE,
    input  logic        PWRITE,
    input  logic [ 7:0] PADDR,
    input  logic [31:0] PWDATA,
    output logic [31:0] PRDATA,
    output logic        PREADY,
    output logic        PSLVERR,

    input  logic       clk8,
    input  logic       dec,
    output logic [2:0] band,
    output logic [3:0] trim,
    output logic       swap,
    output logic       preset,
    output logic       dcc_en,
    output logic [2:0] sel,
    output logic       pd,
    output logic       locked,
    output logic       irq
);

  logic       enable;
  logic       auto_restart;
  logic       force_band;
  logic       force_trim;
  logic [2:0] band_forced;
  logic [3:0] trim_forced;
  logic [7:0] settle_cycles;
  logic [3:0] decisions;
  logic [7:0] duty_wait;
  logic [7:0] lock_count;
  logic [7:0] loss_count;
  logic       start_send;
  logic       start_pending;
  logic       start;

  logic       clk8_reset_n;
  logic       ctrl_reset_n;
  logic [3:0] heartbeat_count;
  logic [1:0] heartbeat;
  logic       clk_missing;

  logic       busy;
  logic       ctrl_locked;
  logic [3:0] t0;
  logic [3:0] t1;
  logic [4:0] ctrl_events;
  logic [4:0] events;

  logic [1:0] level_synced;
  logic [2:0] band_found;
  logic [3:0] trim_found;
  logic [3:0] t0_found;
  logic [3:0] t1_found;
  logic [2:0] band_read;
  logic [3:0] trim_read;
  logic [3:0] t0_read;
  logic [3:0] t1_read;

  // resets asserted at once and released on clk8
  simq_sync clk8_reset_sync (
      .clk(clk8),
      .reset_n(PRESETn),
      .in(1'b1),
      .out(clk8_reset_n)
  );

  simq_sync ctrl_reset_sync (
      .clk(clk8),
      .reset_n(PRESETn && enable),
      .in(1'b1),
      .out(ctrl_reset_n)
  );

  assign pd = !enable;

  simq_regs regs (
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
      .enable,
      .auto_restart,
      .force_band,
      .force_trim,
      .band_forced,
      .trim_forced,
      .settle_cycles,
      .decisions,
      .duty_wait,
      .lock_count,
      .loss_count,
      .start_send,
      .irq,
      .start_pending,
      .busy(level_synced[0]),
      .locked(level_synced[1] && !clk_missing),
      .band_now(band_read),
      .trim_now(trim_read),
      .t0(t0_read),
      .t1(t1_read),
      .band_done_event(events[0]),
      .trim_done_event(events[1]),
      .lol_event(events[2]),
      .band_fail_event(events[3]),
      .trim_fail_event(events[4]),
      .clk_missing
  );

  // start crosses to clk8 and waits there until the sequencer is out of reset
  simq_handshake start_handshake (
      .source_clk(pclk),
      .source_reset_n(PRESETn),
      .send(start_send),
      .pending(start_pending),
      .target_clk(clk8),
      .target_reset_n(clk8_reset_n),
      .ready(ctrl_reset_n),
      .pulse(start)
  );

  simq_ctrl ctrl (
      .clk8,
      .reset_n(ctrl_reset_n),
      .start,
      .dec,
      .auto_restart,
      .force_band,
      .force_trim,
      .band_forced,
      .trim_forced,
      .settle_cycles,
      .decisions,
      .duty_wait,
      .lock_count,
      .loss_count,
      .band,
      .trim,
      .swap,
      .preset,
      .dcc_en,
      .sel,
      .busy,
      .locked(ctrl_locked),
      .t0,
      .t1,
      .band_done(ctrl_events[0]),
      .trim_done(ctrl_events[1]),
      .lol(ctrl_events[2]),
      .band_fail(ctrl_events[3]),
      .trim_fail(ctrl_events[4])
  );

  assign locked = ctrl_locked && !clk_missing;

  // status events back to pclk
  for (genvar k = 0; k < 5; k++) begin : event_crossing
    simq_handshake event_handshake (
        .source_clk(clk8),
        .source_reset_n(clk8_reset_n),
        .send(ctrl_events[k]),
        // each event comes once a step, far apart, so none waits behind another
        /* verilator lint_off PINCONNECTEMPTY */
        .pending(),
        /* verilator lint_on PINCONNECTEMPTY */
        .target_clk(pclk),
        .target_reset_n(PRESETn),
        .ready(1'b1),
        .pulse(events[k])
    );
  end

  simq_sync #(
      .WIDTH(2)
  ) level_sync (
      .clk(pclk),
      .reset_n(PRESETn),
      .in({ctrl_locked, busy}),
      .out(level_synced)
  );

  // found codes held on clk8 from their done event, so they are still while it crosses
  always_ff @(posedge clk8 or negedge clk8_reset_n) begin
    if (!clk8_reset_n) begin
      band_found <= 3'd4;
      {trim_found, t0_found, t1_found} <= 12'd0;
    end else begin
      if (ctrl_events[0]) band_found <= band;
      if (ctrl_events[1]) {trim_found, t0_found, t1_found} <= {trim, t0, t1};
    end
  end

  // taken on pclk together when the event arrives, never bit by bit
  always_ff @(posedge pclk or negedge PRESETn) begin
    if (!PRESETn) begin
      band_read <= 3'd4;
      {trim_read, t0_read, t1_read} <= 12'd0;
    end else begin
      if (events[0]) band_read <= band_found;
      if (events[1]) {trim_read, t0_read, t1_read} <= {trim_found, t0_found, t1_found};
    end
  end

  // gray heartbeat, one step every 4 clk8 cycles, each bit held 8 cycles for a slow pclk
  always_ff @(posedge clk8 or negedge clk8_reset_n) begin
    if (!clk8_reset_n) heartbeat_count <= 4'd0;
    else heartbeat_count <= heartbeat_count + 4'd1;
  end

  assign heartbeat = {heartbeat_count[3], heartbeat_count[3] ^ heartbeat_count[2]};

  simq_watchdog #(
      .MISSING_CYCLES(MISSING_CYCLES)
  ) watchdog (
      .pclk,
      .reset_n(PRESETn),
      .enable,
      .heartbeat,
      .missing(clk_missing)
  );

endmodule
