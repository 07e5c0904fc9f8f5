`timescale 1ns / 1ps

module simq_ctrl #(
    parameter int BIAS_CYCLES = 24,
    parameter int ACQUIRE_CYCLES = 24,
    parameter int WINDOW_DWELL = 32
) (
    input logic clk8,
    input logic reset_n,
    input logic start,
    input logic dec,

    input logic       auto_restart,
    input logic       force_band,
    input logic       force_trim,
    input logic [2:0] band_forced,
    input logic [3:0] trim_forced,
    input logic [7:0] settle_cycles,
    input logic [3:0] decisions,
    input logic [7:0] duty_wait,
    input logic [7:0] lock_count,
    input logic [7:0] loss_count,

    output logic [2:0] band,
    output logic [3:0] trim,
    output logic       swap,
    output logic       preset,
    output logic       dcc_en,
    output logic [2:0] sel,
    output logic       busy,
    output logic       locked,
    output logic [3:0] t0,
    output logic [3:0] t1,
    output logic       band_done,
    output logic       trim_done,
    output logic       lol,
    output logic       band_fail,
    output logic       trim_fail
);

  localparam logic [2:0] SEL_LATCH = 3'b000;
  localparam logic [2:0] SEL_WINDOW_LOW = 3'b001;
  localparam logic [2:0] SEL_WINDOW_HIGH = 3'b010;
  localparam logic [2:0] SEL_INNER_LOW = 3'b011;
  localparam logic [2:0] SEL_INNER_HIGH = 3'b100;
  localparam logic [2:0] SEL_XOR = 3'b101;

  localparam logic [2:0] RESET_BAND = 3'd4;
  localparam logic [3:0] CODE_ZERO = 4'b1000;

  typedef enum logic [3:0] {
    IDLE,
    BIAS,
    DUTY,
    BAND_STEP,
    FORCED_BAND,
    ACQUIRE,
    GUARD_LOW,
    GUARD_HIGH,
    END_CHECK,
    TRIM_STEP,
    TRIM_END,
    LOCK
  } state_t;

  state_t state;

  // settings taken at start
  logic       cfg_auto_restart;
  logic       cfg_force_band;
  logic       cfg_force_trim;
  logic [2:0] cfg_band;
  logic [3:0] cfg_trim;
  logic [7:0] cfg_settle;
  logic [3:0] cfg_decisions;
  logic [7:0] cfg_duty_wait;
  logic [7:0] cfg_lock_count;
  logic [7:0] cfg_loss_count;

  // measurement
  logic [7:0] wait_count;
  logic [3:0] decision_count;
  logic [3:0] ones;
  logic       sampling;
  logic       last_decision;
  logic [4:0] ones_next;
  logic       majority;

  // band search and guard step
  logic [1:0] band_bit;
  logic [1:0] guard_moves;
  logic       guard_moved_up;
  logic       guard_moved_down;
  logic       end_check_high;

  // trim search, codes held in offset binary
  logic [1:0] trim_bit;
  logic [3:0] trim_offset;
  logic [3:0] t0_offset;
  logic [3:0] t1_offset;
  logic       trim_flag;
  logic       trim_late;
  logic [3:0] trim_kept;
  logic [3:0] trim_result;
  logic [3:0] trim_mean;

  // lock window, with one count of outside readings for each tap
  logic [7:0] inside_run;
  logic [1:0][7:0] outside_run;
  logic       tap;
  logic [5:0] dwell_count;
  logic       seen_low;
  logic       seen_high;
  logic       window_inside;

  assign sampling = (wait_count == 8'd0);
  assign last_decision = sampling && (decision_count + 4'd1 >= cfg_decisions);
  assign ones_next = {1'b0, ones} + {4'd0, dec};
  assign majority = ({ones_next, 1'b0} > {2'b00, cfg_decisions});

  // the sensor's reading is inverted while swapped
  assign trim_late = majority ^ swap;
  assign trim_kept = trim_late ? trim_offset : (trim_offset & ~(4'b0001 << trim_bit));
  assign trim_result = (state == TRIM_END) ? trim_offset : trim_kept;
  assign trim_mean = (t0_offset >> 1) + (trim_result >> 1) + {3'd0, t0_offset[0] | trim_result[0]};

  assign window_inside = (sel == SEL_WINDOW_LOW) ? dec : ~dec;
  assign tap = (sel == SEL_WINDOW_HIGH);

  assign busy = (state != IDLE);
  assign t0 = t0_offset ^ CODE_ZERO;
  assign t1 = t1_offset ^ CODE_ZERO;

  always_ff @(posedge clk8 or negedge reset_n) begin
    if (!reset_n) begin
      state <= IDLE;
      band <= RESET_BAND;
      trim <= 4'd0;
      swap <= 1'b0;
      preset <= 1'b1;
      dcc_en <= 1'b0;
      sel <= SEL_LATCH;
      locked <= 1'b0;
      band_done <= 1'b0;
      trim_done <= 1'b0;
      lol <= 1'b0;
      band_fail <= 1'b0;
      trim_fail <= 1'b0;
      cfg_auto_restart <= 1'b0;
      cfg_force_band <= 1'b0;
      cfg_force_trim <= 1'b0;
      cfg_band <= RESET_BAND;
      cfg_trim <= 4'd0;
      cfg_settle <= 8'd1;
      cfg_decisions <= 4'd1;
      cfg_duty_wait <= 8'd0;
      cfg_lock_count <= 8'd1;
      cfg_loss_count <= 8'd1;
      wait_count <= 8'd0;
      decision_count <= 4'd0;
      ones <= 4'd0;
      band_bit <= 2'd0;
      guard_moves <= 2'd0;
      guard_moved_up <= 1'b0;
      guard_moved_down <= 1'b0;
      end_check_high <= 1'b0;
      outside_run <= '0;
      trim_bit <= 2'd0;
      trim_offset <= CODE_ZERO;
      t0_offset <= CODE_ZERO;
      t1_offset <= CODE_ZERO;
      trim_flag <= 1'b0;
      inside_run <= 8'd0;
      dwell_count <= 6'd0;
      seen_low <= 1'b0;
      seen_high <= 1'b0;
    end else begin
      band_done <= 1'b0;
      trim_done <= 1'b0;
      lol <= 1'b0;
      band_fail <= 1'b0;
      trim_fail <= 1'b0;

      if (wait_count != 8'd0) wait_count <= wait_count - 8'd1;
      else if (state != IDLE) begin
        decision_count <= decision_count + 4'd1;
        ones <= ones_next[3:0];
      end

      if (start) begin
        cfg_auto_restart <= auto_restart;
        cfg_force_band <= force_band;
        cfg_force_trim <= force_trim;
        cfg_band <= band_forced;
        cfg_trim <= trim_forced;
        cfg_settle <= (settle_cycles == 8'd0) ? 8'd1 : settle_cycles;
        cfg_decisions <= (decisions == 4'd0) ? 4'd1 : decisions;
        cfg_duty_wait <= duty_wait;
        cfg_lock_count <= (lock_count == 8'd0) ? 8'd1 : lock_count;
        cfg_loss_count <= (loss_count == 8'd0) ? 8'd1 : loss_count;
        state <= BIAS;
        wait_count <= 8'(BIAS_CYCLES);
        preset <= 1'b1;
        swap <= 1'b0;
        dcc_en <= 1'b0;
        sel <= SEL_LATCH;
        locked <= 1'b0;
      end else begin
        case (state)
          IDLE: ;

          BIAS:
          if (sampling) begin
            state <= DUTY;
            dcc_en <= 1'b1;
            wait_count <= cfg_duty_wait;
          end

          DUTY: if (sampling) search_begin();

          BAND_STEP:
          if (last_decision) begin
            // a decision of 1 means too slow, so the trial bit is cleared
            if (band_bit == 2'd0) begin
              band <= majority ? (band & 3'b110) : band;
              acquire_begin();
            end else begin
              band <= (majority ? (band & ~(3'b001 << band_bit)) : band) | (3'b001 << (band_bit - 2'd1));
              band_bit <= band_bit - 2'd1;
              measure_begin();
            end
          end

          FORCED_BAND: if (sampling) acquire_begin();

          ACQUIRE:
          if (sampling) begin
            if (cfg_force_band) begin
              band_done <= 1'b1;
              trim_begin();
            end else begin
              state <= GUARD_LOW;
              measure_begin();
            end
          end

          GUARD_LOW:
          if (last_decision) begin
            if (majority) begin
              state <= GUARD_HIGH;
              sel <= SEL_INNER_HIGH;
              measure_begin();
            end else if (band == 3'd7) begin
              end_check_begin(1'b0);
            end else if (guard_moves != 2'd2 && !guard_moved_down) begin
              band <= band + 3'd1;
              guard_moves <= guard_moves + 2'd1;
              guard_moved_up <= 1'b1;
              acquire_begin();
            end else begin
              band_done <= 1'b1;
              trim_begin();
            end
          end

          GUARD_HIGH:
          if (last_decision) begin
            if (!majority) begin
              band_done <= 1'b1;
              trim_begin();
            end else if (band == 3'd0) begin
              end_check_begin(1'b1);
            end else if (guard_moves != 2'd2 && !guard_moved_up) begin
              band <= band - 3'd1;
              guard_moves <= guard_moves + 2'd1;
              guard_moved_down <= 1'b1;
              acquire_begin();
            end else begin
              band_done <= 1'b1;
              trim_begin();
            end
          end

          // an end band fails only if vctrl stays outside the window for the loss count
          END_CHECK:
          if (sampling) begin
            if (dec == end_check_high) begin
              if (outside_run[tap] + 8'd1 >= cfg_loss_count) begin
                band_fail <= 1'b1;
                band_done <= 1'b1;
                idle_begin();
              end else begin
                outside_run[tap] <= outside_run[tap] + 8'd1;
              end
            end else begin
              band_done <= 1'b1;
              trim_begin();
            end
          end

          TRIM_STEP:
          if (last_decision) begin
            if (trim_bit == 2'd0) begin
              if (trim_kept == 4'd15 || trim_kept == 4'd0) begin
                state <= TRIM_END;
                trim_offset <= trim_kept;
                trim <= trim_kept ^ CODE_ZERO;
                measure_begin();
              end else begin
                trim_search_end(trim_kept, 1'b0);
              end
            end else begin
              trim_offset <= trim_kept | (4'b0001 << (trim_bit - 2'd1));
              trim <= (trim_kept | (4'b0001 << (trim_bit - 2'd1))) ^ CODE_ZERO;
              trim_bit <= trim_bit - 2'd1;
              measure_begin();
            end
          end

          // one more decision at an end code, which fails only if it still points outward
          TRIM_END:
          if (last_decision) begin
            trim_search_end(trim_offset, (trim_offset == 4'd15) ? trim_late : ~trim_late);
          end

          LOCK:
          if (sampling) begin
            if (dwell_count + 6'd1 >= 6'(WINDOW_DWELL)) begin
              dwell_count <= 6'd0;
              sel <= (sel == SEL_WINDOW_LOW) ? SEL_WINDOW_HIGH : SEL_WINDOW_LOW;
              measure_begin();
            end else begin
              dwell_count <= dwell_count + 6'd1;
            end

            // an inside reading clears only its own tap's count, so a count past one dwell
            // builds up over the dwells at the tap that reads outside
            if (window_inside) begin
              outside_run[tap] <= 8'd0;
              if (inside_run != 8'hff) inside_run <= inside_run + 8'd1;
              if (sel == SEL_WINDOW_LOW) seen_low <= 1'b1;
              else seen_high <= 1'b1;
              if (inside_run + 8'd1 >= cfg_lock_count
                  && (seen_low || sel == SEL_WINDOW_LOW)
                  && (seen_high || sel == SEL_WINDOW_HIGH)) begin
                locked <= 1'b1;
              end
            end else begin
              inside_run <= 8'd0;
              seen_low <= 1'b0;
              seen_high <= 1'b0;
              if (outside_run[tap] + 8'd1 >= cfg_loss_count) begin
                outside_run <= '0;
                locked <= 1'b0;
                if (!locked && !cfg_force_band && (band == 3'd0 || band == 3'd7)) begin
                  band_fail <= 1'b1;
                  idle_begin();
                end else begin
                  lol <= 1'b1;
                  if (cfg_auto_restart) search_begin();
                end
              end else begin
                outside_run[tap] <= outside_run[tap] + 8'd1;
              end
            end
          end

          default: idle_begin();
        endcase
      end
    end
  end

  task automatic measure_begin();
    wait_count <= cfg_settle;
    decision_count <= 4'd0;
    ones <= 4'd0;
  endtask

  task automatic idle_begin();
    state <= IDLE;
    preset <= 1'b1;
    swap <= 1'b0;
    dcc_en <= 1'b0;
    sel <= SEL_LATCH;
    locked <= 1'b0;
    wait_count <= 8'd0;
  endtask

  task automatic search_begin();
    preset <= 1'b1;
    swap <= 1'b0;
    locked <= 1'b0;
    trim <= cfg_force_trim ? cfg_trim : 4'd0;
    guard_moves <= 2'd0;
    guard_moved_up <= 1'b0;
    guard_moved_down <= 1'b0;
    if (cfg_force_band) begin
      state <= FORCED_BAND;
      band <= cfg_band;
      sel <= SEL_LATCH;
    end else begin
      state <= BAND_STEP;
      band <= RESET_BAND;
      band_bit <= 2'd2;
      sel <= SEL_XOR;
    end
    measure_begin();
  endtask

  task automatic acquire_begin();
    state <= ACQUIRE;
    preset <= 1'b0;
    sel <= SEL_INNER_LOW;
    wait_count <= 8'(ACQUIRE_CYCLES);
    decision_count <= 4'd0;
    ones <= 4'd0;
  endtask

  task automatic end_check_begin(input logic high);
    state <= END_CHECK;
    end_check_high <= high;
    sel <= high ? SEL_WINDOW_HIGH : SEL_WINDOW_LOW;
    outside_run <= '0;
    measure_begin();
  endtask

  task automatic trim_begin();
    if (cfg_force_trim) begin
      trim <= cfg_trim;
      trim_done <= 1'b1;
      lock_begin();
    end else begin
      state <= TRIM_STEP;
      swap <= 1'b0;
      sel <= SEL_LATCH;
      trim_bit <= 2'd3;
      trim_offset <= CODE_ZERO;
      trim <= 4'd0;
      trim_flag <= 1'b0;
      measure_begin();
    end
  endtask

  task automatic trim_search_end(input logic [3:0] code, input logic outward);
    if (!swap) begin
      t0_offset <= code;
      trim_flag <= outward;
      state <= TRIM_STEP;
      swap <= 1'b1;
      trim_bit <= 2'd3;
      trim_offset <= CODE_ZERO;
      trim <= 4'd0;
      measure_begin();
    end else begin
      t1_offset <= code;
      // the upper mean, because each search ends on the code just below its crossing
      trim <= trim_mean ^ CODE_ZERO;
      swap <= 1'b0;
      trim_done <= 1'b1;
      trim_fail <= trim_flag || outward;
      lock_begin();
    end
  endtask

  task automatic lock_begin();
    state <= LOCK;
    sel <= SEL_WINDOW_LOW;
    inside_run <= 8'd0;
    outside_run <= '0;
    dwell_count <= 6'd0;
    seen_low <= 1'b0;
    seen_high <= 1'b0;
    measure_begin();
  endtask

endmodule
