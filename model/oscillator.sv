// Oscillator with its divide-by-4
`timescale 1ps / 1fs

module oscillator (
  input  logic       running,
  input  logic [3:0] band,
  input  real        tune,
  input  real        tail,
  output logic       clock4
);
  import menflat_params::*;

  real phase, frequency, updated_at, threshold, delay;
  int scheduled, due;

  // frequency offset that a bench may ramp to stand for a change of temperature
  real offset = 0.0;

  initial begin
    clock4 = 0;
    phase = 0.0;
    frequency = 0.0;
    updated_at = 0.0;
    threshold = 2.0;
    scheduled = 0;
    due = 0;
  end

  // integrate phase in oscillator cycles up to now
  task automatic advance();
    real now;
    now = $realtime * 1e-12;
    phase = phase + frequency * (now - updated_at);
    updated_at = now;
  endtask

  // Schedule the next toggle of the divide-by-4, every two cycles, from the present frequency.
  // A newer schedule makes every older one stale.
  task automatic schedule();
    scheduled = scheduled + 1;
    delay = (threshold - phase) / frequency * 1e12;
    if (delay < 0.0) delay = 0.0;
    due <= #(delay) scheduled;
  endtask

  // Integrate to each change with the old frequency, then take the new one.
  always @(running or band or tune or tail or offset) begin
    advance();
    if (!running) begin
      phase = 0.0;
      frequency = 0.0;
      threshold = 2.0;
      scheduled = scheduled + 1;
    end else begin
      frequency = tank_frequency(band, tune) + tail_frequency_shift(tail) + offset;
      if (frequency <= 0.0) begin
        $display("model error: tank frequency %g Hz on band %0d at tune %.3f V", frequency, band, tune);
        $finish;
      end
      schedule();
    end
  end

  always @(due)
    if (due == scheduled && running) begin
      advance();
      clock4 = ~clock4;
      threshold = threshold + 2.0;
      schedule();
    end
endmodule
