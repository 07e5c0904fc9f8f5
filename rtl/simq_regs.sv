`timescale 1ns / 1ps

module simq_regs (
    input  logic        pclk,
    input  logic        PRESETn,
    input  logic        PSEL,
    input  logic        PENABLE,
    input  logic        PWRITE,
    input  logic [ 7:0] PADDR,
    // reserved write bits are ignored
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] PWDATA,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] PRDATA,
    output logic        PREADY,
    output logic        PSLVERR,

    output logic       enable,
    output logic       auto_restart,
    output logic       force_band,
    output logic       force_trim,
    output logic [2:0] band_forced,
    output logic [3:0] trim_forced,
    output logic [7:0] settle_cycles,
    output logic [3:0] decisions,
    output logic [7:0] duty_wait,
    output logic [7:0] lock_count,
    output logic [7:0] loss_count,
    output logic       start_send,
    output logic       irq,

    input logic       start_pending,
    input logic       busy,
    input logic       locked,
    input logic [2:0] band_now,
    input logic [3:0] trim_now,
    input logic [3:0] t0,
    input logic [3:0] t1,
    input logic       band_done_event,
    input logic       trim_done_event,
    input logic       lol_event,
    input logic       band_fail_event,
    input logic       trim_fail_event,
    input logic       clk_missing
);

  localparam logic [31:0] ID_VALUE = 32'h5349_4D51;

  localparam logic [7:0] ADDR_ID = 8'h00;
  localparam logic [7:0] ADDR_CTRL = 8'h04;
  localparam logic [7:0] ADDR_BAND = 8'h08;
  localparam logic [7:0] ADDR_TRIM = 8'h0C;
  localparam logic [7:0] ADDR_STATUS = 8'h10;
  localparam logic [7:0] ADDR_TIMING = 8'h14;
  localparam logic [7:0] ADDR_LOCK = 8'h18;

  logic       irq_en;
  logic       band_done;
  logic       trim_done;
  logic       lol;
  logic       band_fail;
  logic       trim_fail;
  logic       clk_missing_sticky;
  logic       clk_missing_last;
  logic       clk_missing_rise;
  logic       access;
  logic       write;
  logic       mapped;
  logic       clear;

  always_comb begin
    case (PADDR)
      ADDR_ID, ADDR_CTRL, ADDR_BAND, ADDR_TRIM, ADDR_STATUS, ADDR_TIMING, ADDR_LOCK: mapped = 1'b1;
      default: mapped = 1'b0;
    endcase
  end

  assign access = PSEL && PENABLE;
  assign write = access && PWRITE && mapped;
  assign PREADY = 1'b1;
  assign PSLVERR = access && !mapped;

  assign clear = write && PADDR == ADDR_STATUS;
  assign clk_missing_rise = clk_missing && !clk_missing_last;
  assign start_send = (write && PADDR == ADDR_CTRL && PWDATA[1] && PWDATA[0])
                      || (clk_missing_rise && enable && auto_restart);

  // writable fields
  always_ff @(posedge pclk or negedge PRESETn) begin
    if (!PRESETn) begin
      enable <= 1'b0;
      auto_restart <= 1'b0;
      force_band <= 1'b0;
      force_trim <= 1'b0;
      irq_en <= 1'b0;
      band_forced <= 3'd4;
      trim_forced <= 4'd0;
      settle_cycles <= 8'd12;
      decisions <= 4'd7;
      duty_wait <= 8'd64;
      lock_count <= 8'd64;
      loss_count <= 8'd8;
    end else if (write) begin
      case (PADDR)
        ADDR_CTRL: begin
          enable <= PWDATA[0];
          auto_restart <= PWDATA[2];
          force_band <= PWDATA[3];
          force_trim <= PWDATA[4];
          irq_en <= PWDATA[5];
        end
        ADDR_BAND: band_forced <= PWDATA[2:0];
        ADDR_TRIM: trim_forced <= PWDATA[3:0];
        ADDR_TIMING: begin
          settle_cycles <= PWDATA[7:0];
          decisions <= PWDATA[11:8];
          duty_wait <= PWDATA[23:16];
        end
        ADDR_LOCK: begin
          lock_count <= PWDATA[7:0];
          loss_count <= PWDATA[15:8];
        end
        default: ;
      endcase
    end
  end

  // sticky status, where a new event wins over a clear in the same cycle
  always_ff @(posedge pclk or negedge PRESETn) begin
    if (!PRESETn) begin
      band_done <= 1'b0;
      trim_done <= 1'b0;
      lol <= 1'b0;
      band_fail <= 1'b0;
      trim_fail <= 1'b0;
      clk_missing_sticky <= 1'b0;
      clk_missing_last <= 1'b0;
    end else begin
      clk_missing_last <= clk_missing;
      band_done <= band_done_event || (band_done && !(clear && PWDATA[1]));
      trim_done <= trim_done_event || (trim_done && !(clear && PWDATA[2]));
      lol <= lol_event || clk_missing_rise || (lol && !(clear && PWDATA[4]));
      band_fail <= band_fail_event || (band_fail && !(clear && PWDATA[5]));
      trim_fail <= trim_fail_event || (trim_fail && !(clear && PWDATA[6]));
      clk_missing_sticky <= clk_missing_rise || (clk_missing_sticky && !(clear && PWDATA[7]));
    end
  end

  assign irq = irq_en && (lol || band_fail || trim_fail || clk_missing_sticky);

  always_comb begin
    PRDATA = 32'd0;
    if (PSEL && !PWRITE) begin
      case (PADDR)
        ADDR_ID: PRDATA = ID_VALUE;
        ADDR_CTRL: PRDATA[5:0] = {irq_en, force_trim, force_band, auto_restart, start_pending, enable};
        ADDR_BAND: begin
          PRDATA[2:0] = band_forced;
          PRDATA[10:8] = band_now;
        end
        ADDR_TRIM: begin
          PRDATA[3:0] = trim_forced;
          PRDATA[11:8] = trim_now;
          PRDATA[19:16] = t0;
          PRDATA[27:24] = t1;
        end
        ADDR_STATUS:
        PRDATA[7:0] = {clk_missing_sticky, trim_fail, band_fail, lol, locked, trim_done, band_done, busy};
        ADDR_TIMING: begin
          PRDATA[7:0] = settle_cycles;
          PRDATA[11:8] = decisions;
          PRDATA[23:16] = duty_wait;
        end
        ADDR_LOCK: begin
          PRDATA[7:0] = lock_count;
          PRDATA[15:8] = loss_count;
        end
        default: ;
      endcase
    end
  end

endmodule
