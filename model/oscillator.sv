// Oscillator with its divide-by-4
`timescale 1ps / 1fs

module oscillator (
  input  logic       running,
  input  logic [3:0] band,
  input  real        tune,
  output logic       clock4
);
  import menflat_params::*;

  localparam real STEP = 10.0;

  real phase, frequency, previous, threshold, delay;

  // frequency offset that a bench may ramp to stand for a change of temperature
  real offset = 0.0;
  logic level;

  initial begin
    clock4 = 0;
    level = 0;
    phase = 0.0;
    frequency = 0.0;
    threshold = 2.0;
  end

  // Integrate phase in oscillator cycles. The divide-by-4 output toggles every two cycles, at
  // a time predicted within the step from the present frequency.
  always #(STEP) begin
    if (!running) begin
      phase = 0.0;
      frequency = 0.0;
      threshold = 2.0;
    end else begin
      previous = frequency;
      frequency = tank_frequency(band, tune) + offset;
      if (frequency <= 0.0) begin
        $display("model error: tank frequency %g Hz on band %0d at tune %.3f V", frequency, band, tune);
        $finish;
      end
      if (previous == 0.0) previous = frequency;
      phase = phase + 0.5 * (previous + frequency) * STEP * 1e-12;
      if (phase + frequency * STEP * 1e-12 >= threshold) begin
        delay = (threshold - phase) / frequency * 1e12;
        if (delay < 0.0) delay = 0.0;
        level = ~level;
        clock4 <= #(delay) level;
        threshold = threshold + 2.0;
      end
    end
  end
endmodule
