// Closed-loop bench of the logic around the model
`timescale 1ps / 1fs

module menflat_tb;
  import menflat_params::*;

  localparam real LOCK_ERROR_LIMIT = 20e-12;

  // settings from plusargs
  string params_path, log_path;
  real drift_hz, drift_us, drift_after_lock_us;
  real fref, stop_us, gap_at_us, gap_after_lock_us, gap_us, return_phase, step_at_us, step_after_lock_us, step_s;
  int override_band, trim_code, pump_off, register_test, drop_window, drop_count, drop_stride;
  int extra_window, jitter_seed;
  real drop_at_us, extra_at_us, extra_phase, extra_width_ns, jitter_ps;

  // reference
  logic ref_clock = 0;
  real period, gap_start, gap_end, step_time, missing_time, return_time, drop_time, drop_next, extra_time;
  bit in_gap, gap_done, step_done, extra_done;
  int windows, dropped;

  // logic and model
  logic reset_n, register_write;
  logic [1:0] register_address;
  logic [7:0] register_write_data, register_read_data;
  logic en_bias, en_ldo, en_cp, clamp, hold, lock, lor, cal_fail;
  logic [3:0] band;
  logic [1:0] trim;
  logic clk_fab, fb, tap, wide, ref2, fb2;
  logic model_en_cp;

  int log_file, assertion_failures, register_errors;
  real enable_time, lock_time;

  // The pump can be held off from the bench to show that lock needs a quiet phase detector.
  assign model_en_cp = en_cp && !pump_off;

  menflat_logic logic_top (
    .clock(ref2), .reference(ref_clock), .reset_n, .tap, .fb, .fb2, .wide,
    .register_write, .register_address, .register_write_data, .register_read_data,
    .en_bias, .en_ldo, .en_cp, .clamp, .band, .trim, .hold, .lock, .lor, .cal_fail);

  menflat_model analog (
    .ref_clock, .en_bias, .en_ldo, .en_cp(model_en_cp), .clamp,
    .band3(band[3]), .band2(band[2]), .band1(band[1]), .band0(band[0]),
    .trim1(trim[1]), .trim0(trim[0]), .hold, .clk_fab, .fb, .tap, .wide, .ref2, .fb2);

  function automatic real now_s();
    return $realtime * 1e-12;
  endfunction

  // settings
  initial begin
    if (!$value$plusargs("params=%s", params_path)) params_path = "model/params_nominal.txt";
    if (!$value$plusargs("log=%s", log_path)) log_path = "events.txt";
    if (!$value$plusargs("fref=%f", fref)) fref = 155.52e6;
    if (!$value$plusargs("stop_us=%f", stop_us)) stop_us = 12.0;
    if (!$value$plusargs("gap_at_us=%f", gap_at_us)) gap_at_us = -1.0;
    if (!$value$plusargs("gap_after_lock_us=%f", gap_after_lock_us)) gap_after_lock_us = -1.0;
    if (!$value$plusargs("gap_us=%f", gap_us)) gap_us = 2.0;
    if (!$value$plusargs("return_phase=%f", return_phase)) return_phase = 0.0;
    if (!$value$plusargs("step_at_us=%f", step_at_us)) step_at_us = -1.0;
    if (!$value$plusargs("step_after_lock_us=%f", step_after_lock_us)) step_after_lock_us = -1.0;
    if (!$value$plusargs("step_s=%f", step_s)) step_s = 0.0;
    if (!$value$plusargs("override=%d", override_band)) override_band = -1;
    if (!$value$plusargs("trim=%d", trim_code)) trim_code = -1;
    if (!$value$plusargs("pump_off=%d", pump_off)) pump_off = 0;
    if (!$value$plusargs("register_test=%d", register_test)) register_test = 0;
    if (!$value$plusargs("drift_hz=%f", drift_hz)) drift_hz = 0.0;
    if (!$value$plusargs("drift_us=%f", drift_us)) drift_us = 5.0;
    if (!$value$plusargs("drift_after_lock_us=%f", drift_after_lock_us)) drift_after_lock_us = -1.0;
    if (!$value$plusargs("drop_at_us=%f", drop_at_us)) drop_at_us = -1.0;
    if (!$value$plusargs("drop_window=%d", drop_window)) drop_window = 0;
    if (!$value$plusargs("drop_count=%d", drop_count)) drop_count = 1;
    if (!$value$plusargs("drop_stride=%d", drop_stride)) drop_stride = 1;
    if (!$value$plusargs("extra_at_us=%f", extra_at_us)) extra_at_us = -1.0;
    if (!$value$plusargs("extra_window=%d", extra_window)) extra_window = 0;
    if (!$value$plusargs("extra_phase=%f", extra_phase)) extra_phase = 0.75;
    if (!$value$plusargs("extra_width_ns=%f", extra_width_ns)) extra_width_ns = 0.3;
    if (!$value$plusargs("jitter_ps=%f", jitter_ps)) jitter_ps = 0.0;
    if (!$value$plusargs("jitter_seed=%d", jitter_seed)) jitter_seed = 1;
    period = 1.0 / fref;
    gap_start = gap_at_us >= 0.0 ? gap_at_us * 1e-6 : 1.0;
    step_time = step_at_us >= 0.0 ? step_at_us * 1e-6 : 1.0;
    drop_time = drop_at_us >= 0.0 && drop_window == 0 ? drop_at_us * 1e-6 : 1.0;
    extra_time = extra_at_us >= 0.0 && extra_window == 0 ? extra_at_us * 1e-6 : 1.0;
    if (drop_count < 1 || drop_stride < 1 || extra_phase <= 0.0 || extra_phase >= 1.0 || extra_width_ns <= 0.0
        || jitter_ps < 0.0 || jitter_ps > 200.0) begin
      $display("model error: a drop, extra pulse or jitter setting is out of range");
      $finish;
    end
    if (extra_phase * period + extra_width_ns * 1e-9 > 0.95 * period) begin
      $display("model error: the extra pulse runs into the next reference edge");
      $finish;
    end

    if (load(params_path) != 0) begin
      $display("model error: parameter file %s rejected", params_path);
      $finish;
    end
    log_file = $fopen(log_path, "w");
    if (log_file == 0) begin
      $display("model error: cannot write %s", log_path);
      $finish;
    end
    $fdisplay(log_file, "period %.6e", period);
  end

  // Generate the reference on an ideal grid. A gap suppresses edges and shifts the grid by the
  // return phase, and a phase step shifts it once. Jitter moves each edge on its own, drawn
  // from a normal distribution with a fixed seed.
  initial begin
    real next_edge, jitter, high;
    #1;
    next_edge = period;
    forever begin
      jitter = jitter_ps > 0.0 ? $dist_normal(jitter_seed, 0, $rtoi(jitter_ps * 1000.0)) * 1e-15 : 0.0;
      #((next_edge + jitter - now_s()) * 1e12);
      if (!gap_done && next_edge >= gap_start) begin
        if (!in_gap) begin
          in_gap = 1;
          missing_time = next_edge;
          gap_end = next_edge + gap_us * 1e-6;
          $fdisplay(log_file, "missing %.6e", missing_time);
        end
        if (next_edge >= gap_end) begin
          in_gap = 0;
          gap_done = 1;
          next_edge = next_edge + return_phase * period;
          #((next_edge - now_s()) * 1e12);
          return_time = next_edge;
          $fdisplay(log_file, "return %.6e", return_time);
        end
      end
      if (!step_done && next_edge >= step_time) begin
        step_done = 1;
        next_edge = next_edge + step_s;
        if (step_s > 0.0) #(step_s * 1e12);
        $fdisplay(log_file, "step %.6e %.6e", next_edge, step_s);
      end
      // drop drop_count edges drop_stride periods apart, with no shift of the grid
      if (dropped < drop_count && !in_gap && next_edge >= drop_time
          && (dropped == 0 || next_edge >= drop_next - 0.5 * period)) begin
        dropped++;
        drop_next = next_edge + drop_stride * period;
        $fdisplay(log_file, "dropped %.6e", next_edge);
      end else if (!in_gap) begin
        ref_clock = 1;
        $fdisplay(log_file, "ref %.6e", now_s());
        // An extra pulse rises extra_phase of a period after this edge. When it would fall in
        // the high half, this pulse ends halfway to it, so that it adds exactly one rising edge.
        if (!extra_done && next_edge >= extra_time) begin
          extra_done = 1;
          high = extra_phase < 0.5 ? 0.5 * extra_phase * period : 0.5 * period;
          #(high * 1e12);
          ref_clock = 0;
          #((extra_phase * period - high) * 1e12);
          ref_clock = 1;
          $fdisplay(log_file, "extra %.6e %.6e", now_s(), extra_width_ns * 1e-9);
          #(extra_width_ns * 1e3);
          ref_clock = 0;
        end else begin
          #(period * 0.5e12);
          ref_clock = 0;
        end
      end
      next_edge = next_edge + period;
    end
  end

  // place a gap or a phase step some time after lock
  initial begin
    @(posedge lock);
    if (gap_after_lock_us >= 0.0) gap_start = now_s() + gap_after_lock_us * 1e-6;
    if (step_after_lock_us >= 0.0) step_time = now_s() + step_after_lock_us * 1e-6;
  end

  // Count drop_at_us from the opening of search window drop_window (the fifth is the final
  // count of the first search) when one is given.
  always @(posedge logic_top.tap_window) begin
    windows++;
    $fdisplay(log_file, "window %.6e %0d %0d %0d", now_s(), logic_top.band, logic_top.bit_index, logic_top.final_count);
    if (drop_window > 0 && windows == drop_window && drop_at_us >= 0.0) drop_time = now_s() + drop_at_us * 1e-6;
    if (extra_window > 0 && windows == extra_window && extra_at_us >= 0.0) extra_time = now_s() + extra_at_us * 1e-6;
  end

  // log the reference fault flags of the search
  always @(posedge logic_top.rise_gap) $fdisplay(log_file, "gap %.6e rise", now_s());
  always @(posedge logic_top.fall_gap) $fdisplay(log_file, "gap %.6e fall", now_s());
  always @(posedge logic_top.short_period) $fdisplay(log_file, "short %.6e", now_s());

  // ramp the tank by drift_hz over drift_us after lock
  initial begin
    @(posedge lock);
    if (drift_after_lock_us >= 0.0) begin
      #(drift_after_lock_us * 1e6);
      $fdisplay(log_file, "drift %.6e %.6e", now_s(), drift_hz);
      for (int n = 1; n <= 1000; n++) begin
        #(drift_us * 1e3);
        analog.vco.offset = drift_hz * n / 1000.0;
      end
    end
  end

  // register port
  task automatic write_register(input logic [1:0] address, input logic [7:0] data);
    @(negedge ref2);
    register_address = address;
    register_write_data = data;
    register_write = 1;
    @(negedge ref2);
    register_write = 0;
  endtask

  task automatic read_register(input logic [1:0] address, output logic [7:0] data);
    @(negedge ref2);
    register_address = address;
    @(negedge ref2);
    data = register_read_data;
  endtask

  task automatic expect_register(input logic [1:0] address, input logic [7:0] mask, input logic [7:0] expected);
    logic [7:0] data;
    read_register(address, data);
    if ((data & mask) !== (expected & mask)) begin
      register_errors++;
      $display("register error: address %0d read %b, expected %b under mask %b", address, data, expected, mask);
    end
  endtask

  // run
  initial begin
    logic [7:0] ctrl;
    reset_n = 0;
    register_write = 0;
    register_address = 0;
    register_write_data = 0;
    #20000;
    reset_n = 1;

    if (register_test) begin
      expect_register(0, 8'hff, 8'h00);
      expect_register(1, 8'hff, 8'h01);
      expect_register(2, 8'hff, 8'h00);
      write_register(1, 8'h03);
      expect_register(1, 8'hff, 8'h03);
      write_register(1, 8'hfe);
      expect_register(1, 8'hff, 8'h06);
      write_register(1, 8'h01);
      expect_register(1, 8'hff, 8'h01);
      write_register(0, 8'h2a);
      expect_register(0, 8'hff, 8'h2a);
      write_register(2, 8'hff);
      expect_register(2, 8'hff, 8'h00);
      write_register(0, 8'h00);
      expect_register(0, 8'hff, 8'h00);
    end

    // force the trim code only when the case gives one
    if (trim_code >= 0) write_register(1, {5'd0, 1'b1, trim_code[1:0]});
    ctrl = 8'h01;
    if (override_band >= 0) ctrl = {2'b00, override_band[3:0], 2'b11};
    @(negedge ref2);
    register_address = 0;
    register_write_data = ctrl;
    register_write = 1;
    @(posedge ref2);
    enable_time = now_s();
    $fdisplay(log_file, "enable %.6e", enable_time);
    @(negedge ref2);
    register_write = 0;

    if (register_test) begin
      expect_register(0, 8'hff, ctrl);
      wait (lock === 1'b1);
      expect_register(2, 8'h0f, 8'h05);
      expect_register(2, 8'hf0, {band, 4'h0});
      expect_register(1, 8'h07, 8'h01);
      write_register(0, 8'h00);
      expect_register(2, 8'h0e, 8'h00);
      write_register(0, ctrl);
    end
  end

  // record events
  always @(analog.detector.compared) $fdisplay(log_file, "error %.6e %.6e", now_s(), analog.detector.error);
  always @(posedge fb) $fdisplay(log_file, "fb %.6e", now_s());
  always @(lock) $fdisplay(log_file, "lock %.6e %0d", now_s(), lock);
  always @(lor) $fdisplay(log_file, "lor %.6e %0d", now_s(), lor);
  always @(en_cp) $fdisplay(log_file, "en_cp %.6e %0d", now_s(), en_cp);
  always @(hold) $fdisplay(log_file, "hold %.6e %0d", now_s(), hold);
  always @(band) $fdisplay(log_file, "band %.6e %0d", now_s(), band);
  always @(trim) $fdisplay(log_file, "trim %.6e %0d", now_s(), trim);
  always @(en_bias) $fdisplay(log_file, "en_bias %.6e %0d", now_s(), en_bias);
  always @(clamp) $fdisplay(log_file, "clamp %.6e %0d", now_s(), clamp);
  always @(logic_top.tap_window) $fdisplay(log_file, "tap_window %.6e %0d", now_s(), logic_top.tap_window);
  always @(logic_top.step_count)
    if (logic_top.step_count != 0) $fdisplay(log_file, "count %.6e %0d %0d", now_s(), logic_top.band, logic_top.step_count);
  always @(cal_fail) $fdisplay(log_file, "cal_fail %.6e %0d", now_s(), cal_fail);

  // assertions
  always @(band or trim)
    if (reset_n && (lock || lor || in_gap)) begin
      assertion_failures++;
      $display("assertion failed: code changed to band %0d trim %0d at %.3f us with lock %0b lor %0b, reference %s",
               band, trim, now_s() * 1e6, lock, lor, in_gap ? "lost" : "present");
    end

  always @(posedge lock) begin
    lock_time = now_s();
    if (analog.detector.error > LOCK_ERROR_LIMIT || analog.detector.error < -LOCK_ERROR_LIMIT) begin
      assertion_failures++;
      $display("assertion failed: lock rose at %.3f us with a phase error of %.1f ps",
               now_s() * 1e6, analog.detector.error * 1e12);
    end
  end

  // figures
  initial begin
    #1;
    #(stop_us * 1e6);
    $fclose(log_file);
    $display("band = %0d", band);
    $display("trim = %0d", trim);
    $display("lock = %0d", lock);
    $display("lor = %0d", lor);
    $display("cal_done = %0d", logic_top.cal_done);
    $display("cal_fail = %0d", cal_fail);
    $display("en_cp = %0d", en_cp);
    $display("clamp = %0d", clamp);
    $display("tune = %.4f", analog.tune);
    $display("assertion_failures = %0d", assertion_failures);
    if (register_test) $display("register_errors = %0d", register_errors);
    $display("end_s = %.6e", now_s());
    $finish;
  end
endmodule
