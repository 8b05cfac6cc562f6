// menflat sequencer, band search, lock detector and registers
`timescale 1ns / 1ps

module menflat_logic (
  input  logic       clock,
  input  logic       reference,
  input  logic       reset_n,
  input  logic       tap,
  input  logic       fb,
  input  logic       fb2,
  input  logic       wide,
  input  logic       register_write,
  input  logic [1:0] register_address,
  input  logic [7:0] register_write_data,
  output logic [7:0] register_read_data,
  output logic       en_bias,
  output logic       en_ldo,
  output logic       en_cp,
  output logic       clamp,
  output logic [3:0] band,
  output logic [1:0] trim,
  output logic       hold,
  output logic       lock,
  output logic       lor,
  output logic       cal_fail
);
  localparam logic [1:0] CTRL = 2'd0, TRIM = 2'd1, STATUS = 2'd2;

  localparam int START_CYCLES = 128;
  localparam int STEP_WAIT_CYCLES = 4;
  localparam int WINDOW_CYCLES = 64;
  localparam int SETTLE_CYCLES = 4;
  localparam int DONE_TIMEOUT = 16;
  localparam int LOCK_TIMEOUT = 256;
  localparam logic [9:0] KEEP_COUNT = 10'd510;
  localparam logic [9:0] LOW_FAIL_COUNT = 10'd506;
  localparam logic [9:0] HIGH_FAIL_COUNT = 10'd518;
  localparam logic [7:0] LOCK_COUNT = 8'd128;
  localparam logic [1:0] TRIM_RESET = 2'd1;

  typedef enum logic [3:0] {
    IDLE, START, STEP_WAIT, STEP_COUNT, STEP_DONE, STEP_SETTLE, CLOSE, LOCKING, RUN, FAIL
  } sequence_state_t;

  typedef enum logic [1:0] {QUALIFY_IDLE, QUALIFY_OPEN, QUALIFY_CLOSE} qualify_state_t;

  // registers
  logic enable, override_enable;
  logic [3:0] override_band;
  logic trim_override_enable;
  logic [1:0] trim_override;
  logic cal_done, lock_flag;


  // sequencer
  sequence_state_t state;
  logic [7:0] timer;
  logic [1:0] bit_index;
  logic final_count, step_lost, step_counted, retried, close_request;
  logic tap_window;
  logic [9:0] step_count;

  // lock qualifier
  qualify_state_t qualify;
  logic fb_window, window_bad;
  logic [7:0] qualify_timer;
  logic lock_reset_n;

  // cross-domain signals
  logic [9:0] tap_count;
  logic fb_falling;
  logic [7:0] fb_count;
  logic tap_done, fb_done, tap_done_synced, fb_done_synced;
  logic loss, loss_count, pump_enable, closed, closed_synced, loss_synced;
  logic loss_count_1, loss_count_2, loss_count_seen, loss_seen, loss_pending;
  logic rise_gap, fall_gap, rise_gap_synced, fall_gap_synced, short_period, short_period_synced;
  logic reference_fault;
  logic wide_1, wide_2, wide_3, wide_seen;

  // counters in their own clock domains
  window_counter #(.WIDTH(10), .BOTH_EDGES(1)) tap_counter (
    .clock(tap), .reset_n, .window(tap_window), .count(tap_count), .done(tap_done));

  // Count fb on its falling edge, half a period from the reference edges in lock, so the window
  // boundaries stay clear of the fb edges while the phase settles.
  assign fb_falling = ~fb;

  window_counter #(.WIDTH(8), .BOTH_EDGES(0)) fb_counter (
    .clock(fb_falling), .reset_n, .window(fb_window), .count(fb_count), .done(fb_done));

  synchronizer tap_done_sync (.clock, .reset_n, .data(tap_done), .synced(tap_done_synced));
  synchronizer fb_done_sync (.clock, .reset_n, .data(fb_done), .synced(fb_done_synced));

  // loss of reference and divider release
  loss_detector loss_detect (
    .reference, .fb2, .reset_n, .close_request,
    .loss, .loss_count, .hold, .pump_enable, .closed);

  synchronizer closed_sync (.clock, .reset_n, .data(closed), .synced(closed_synced));
  synchronizer loss_sync (.clock, .reset_n, .data(loss), .synced(loss_synced));

  // see each loss once, even after the logic clock has stopped through it
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) {loss_count_1, loss_count_2, loss_count_seen} <= '0;
    else {loss_count_seen, loss_count_2, loss_count_1} <= {loss_count_2, loss_count_1, loss_count};

  assign loss_seen = loss_count_2 != loss_count_seen;
  assign loss_pending = loss_count_1 != loss_count_2 || loss_seen;

  // Missing and extra reference edges. Each detector holds its flag from the first fault after
  // a window opens until the next window opens, so any number of faults re-runs the step.
  gap_detector gap_detect (.reference, .tap, .reset_n, .window(tap_window), .rise_gap, .fall_gap);

  short_period_detector short_detect (.reference, .tap, .reset_n, .window(tap_window), .short_period);

  synchronizer rise_gap_sync (.clock, .reset_n, .data(rise_gap), .synced(rise_gap_synced));
  synchronizer fall_gap_sync (.clock, .reset_n, .data(fall_gap), .synced(fall_gap_synced));
  synchronizer short_period_sync (.clock, .reset_n, .data(short_period), .synced(short_period_synced));

  // A counter that timed out had no tap to clear the flags at the opening, so its step ignores
  // them and ends on a count of zero.
  assign reference_fault = step_counted && (rise_gap_synced || fall_gap_synced || short_period_synced);

  // Sample wide on both reference falling edges of each logic cycle, half a period clear of
  // the PFD's update and of the logic clock edge.
  always_ff @(negedge reference or negedge reset_n)
    if (!reset_n) {wide_1, wide_2, wide_3} <= '0;
    else {wide_3, wide_2, wide_1} <= {wide_2, wide_1, wide};

  assign wide_seen = wide_2 || wide_3;

  // register port
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      enable <= 1'b0;
      override_enable <= 1'b0;
      override_band <= 4'd0;
      trim_override_enable <= 1'b0;
      trim_override <= TRIM_RESET;
    end else if (register_write) begin
      case (register_address)
        CTRL: {override_band, override_enable, enable} <= register_write_data[5:0];
        TRIM: {trim_override_enable, trim_override} <= register_write_data[2:0];
        default: ;
      endcase
    end

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) register_read_data <= 8'd0;
    else case (register_address)
      CTRL: register_read_data <= {2'b00, override_band, override_enable, enable};
      TRIM: register_read_data <= {5'b00000, trim_override_enable, trim_override};
      STATUS: register_read_data <= {band, cal_fail, cal_done, loss_synced, lock_flag};
      default: register_read_data <= 8'd0;
    endcase

  // sequencer
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      timer <= '0;
      step_count <= '0;
      band <= 4'd0;
      bit_index <= 2'd3;
      final_count <= 1'b0;
      step_lost <= 1'b0;
      step_counted <= 1'b0;
      retried <= 1'b0;
      close_request <= 1'b0;
      tap_window <= 1'b0;
      en_bias <= 1'b0;
      en_ldo <= 1'b0;
      clamp <= 1'b0;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
    end else if (!enable) begin
      state <= IDLE;
      timer <= '0;
      close_request <= 1'b0;
      tap_window <= 1'b0;
      en_bias <= 1'b0;
      en_ldo <= 1'b0;
      clamp <= 1'b0;
      retried <= 1'b0;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      timer <= timer + 1'b1;
      if (loss_seen) step_lost <= 1'b1;

      case (state)
        // start bias and regulators, and clamp tune
        IDLE: begin
          en_bias <= 1'b1;
          en_ldo <= 1'b1;
          clamp <= 1'b1;
          timer <= '0;
          state <= START;
        end

        START:
          if (timer == START_CYCLES - 1) begin
            timer <= '0;
            step_lost <= 1'b0;
            if (override_enable) begin
              band <= override_band;
              cal_done <= 1'b1;
              state <= CLOSE;
            end else begin
              band <= 4'b1000;
              bit_index <= 2'd3;
              final_count <= 1'b0;
              state <= STEP_WAIT;
            end
          end

        // one search step: wait, then count over the window
        STEP_WAIT:
          if (timer >= STEP_WAIT_CYCLES - 1 && !tap_done_synced) begin
            timer <= '0;
            tap_window <= 1'b1;
            state <= STEP_COUNT;
          end

        STEP_COUNT:
          if (timer == WINDOW_CYCLES - 1) begin
            timer <= '0;
            tap_window <= 1'b0;
            state <= STEP_DONE;
          end

        STEP_DONE:
          if (!tap_done_synced || timer == DONE_TIMEOUT - 1) begin
            timer <= '0;
            step_count <= tap_done_synced ? '0 : tap_count;
            step_counted <= !tap_done_synced;
            state <= STEP_SETTLE;
          end

        // A loss, a missing edge or an extra edge seen by the end of the settle re-runs the step
        // with the same code.
        STEP_SETTLE:
          if (timer >= SETTLE_CYCLES - 1 && !loss_pending) begin
            timer <= '0;
            step_lost <= 1'b0;
            if (step_lost || reference_fault) begin
              state <= STEP_WAIT;
            end else if (final_count) begin
              cal_done <= 1'b1;
              if ((band == 4'd0 && step_count <= LOW_FAIL_COUNT) || (band == 4'd15 && step_count >= HIGH_FAIL_COUNT)) begin
                cal_fail <= 1'b1;
                state <= FAIL;
              end else begin
                state <= CLOSE;
              end
            end else begin
              if (step_count < KEEP_COUNT) band[bit_index] <= 1'b0;
              if (bit_index == 2'd0) final_count <= 1'b1;
              else begin
                band[bit_index - 1'b1] <= 1'b1;
                bit_index <= bit_index - 1'b1;
              end
              state <= STEP_WAIT;
            end
          end

        // close the loop through the divider release
        CLOSE: begin
          clamp <= 1'b0;
          close_request <= 1'b1;
          timer <= '0;
          if (closed_synced) state <= LOCKING;
        end

        // retry the search once if lock does not come
        LOCKING:
          if (lock_flag) state <= RUN;
          else if (loss_seen) timer <= '0;
          else if (timer == LOCK_TIMEOUT - 1) begin
            timer <= '0;
            close_request <= 1'b0;
            clamp <= 1'b1;
            cal_done <= 1'b0;
            if (retried) begin
              cal_fail <= 1'b1;
              state <= FAIL;
            end else begin
              retried <= 1'b1;
              state <= START;
            end
          end

        RUN: ;

        default: begin
          close_request <= 1'b0;
          clamp <= 1'b1;
        end
      endcase
    end

  // Lock needs a whole window of 128 reference cycles with wide low and 128 fb edges, and
  // drops at the first wide sample.
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      qualify <= QUALIFY_IDLE;
      qualify_timer <= '0;
      fb_window <= 1'b0;
      window_bad <= 1'b0;
    end else begin
      qualify_timer <= qualify_timer + 1'b1;
      if (wide_seen || loss_pending) window_bad <= 1'b1;

      case (qualify)
        QUALIFY_IDLE: begin
          qualify_timer <= '0;
          if (closed_synced && !fb_done_synced) begin
            fb_window <= 1'b1;
            window_bad <= 1'b0;
            qualify <= QUALIFY_OPEN;
          end
        end

        QUALIFY_OPEN:
          if (qualify_timer == WINDOW_CYCLES - 1 || (window_bad && fb_done_synced)) begin
            fb_window <= 1'b0;
            qualify_timer <= '0;
            qualify <= QUALIFY_CLOSE;
          end

        default:
          if (!fb_done_synced || qualify_timer == DONE_TIMEOUT - 1) begin
            qualify_timer <= '0;
            qualify <= QUALIFY_IDLE;
          end
      endcase

      if (!closed_synced) begin
        fb_window <= 1'b0;
        if (qualify == QUALIFY_OPEN) qualify <= QUALIFY_CLOSE;
      end
    end

  // Clear lock at once on a loss, because the logic clock stops with the reference and the
  // flag clears two reference edges after it returns.
  assign lock_reset_n = reset_n && !loss;

  always_ff @(posedge clock or negedge lock_reset_n)
    if (!lock_reset_n) lock_flag <= 1'b0;
    else if (!closed_synced || wide_seen || loss_pending) lock_flag <= 1'b0;
    else if (qualify == QUALIFY_CLOSE && (!fb_done_synced || qualify_timer == DONE_TIMEOUT - 1))
      lock_flag <= !fb_done_synced && !window_bad && fb_count == LOCK_COUNT;

  // pump trim, reset code or register
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) trim <= TRIM_RESET;
    else trim <= trim_override_enable ? trim_override : TRIM_RESET;

  assign lock = lock_flag;
  assign lor = loss;
  assign en_cp = pump_enable;
endmodule
