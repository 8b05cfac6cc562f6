// Loop filter, both capacitors returned to vreg
`timescale 1ps / 1fs

module loop_filter (
  input  real  current,
  input  real  vreg_level,
  input  real  vclamp_level,
  input  logic clamp,
  output real  tune
);
  import menflat_params::*;

  // Update tune every 100 ps. The oscillator reschedules its next edge at every update, so this
  // step sets the model's event rate. Tune held over a step lags by half of it, 0.06 degrees at
  // the 3.2 MHz crossover.
  localparam real STEP = 100.0;
  localparam real VDD = 1.2;

  real v1, v2, applied, last_time;

  initial begin
    v1 = 0.0;
    v2 = 0.0;
    applied = 0.0;
    last_time = 0.0;
    tune = 0.0;
  end

  // Advance the exact solution for a constant current: the charge ramps, and the difference
  // across R settles with tau = R C1 C2 / (C1 + C2).
  task automatic advance();
    real now, span, tau, charge, difference, settled;
    now = $realtime * 1e-12;
    span = now - last_time;
    last_time = now;
    if (clamp) begin
      v1 = vclamp_level - vreg_level;
      v2 = v1;
    end else if (span > 0.0) begin
      tau = filter_r * filter_c1 * filter_c2 / (filter_c1 + filter_c2);
      charge = filter_c1 * v1 + filter_c2 * v2 + applied * span;
      settled = applied * tau / filter_c2;
      difference = settled + (v2 - v1 - settled) * $exp(-span / tau);
      v2 = (charge + filter_c1 * difference) / (filter_c1 + filter_c2);
      v1 = v2 - difference;
    end

    // tune cannot leave the rails
    if (vreg_level + v2 > VDD) v2 = VDD - vreg_level;
    if (vreg_level + v2 < 0.0) v2 = -vreg_level;
    tune = vreg_level + v2;
  endtask

  always @(current) begin
    advance();
    applied = current;
  end

  always #(STEP) advance();
endmodule
