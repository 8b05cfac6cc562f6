// Tristate phase-frequency detector with wide-pulse flag
`timescale 1ps / 1fs

module pfd (
  input  logic reference,
  input  logic fb,
  output logic up,
  output logic dn,
  output logic wide,
  output real  error
);
  import menflat_params::*;

  real reference_time, fb_time;
  event started, compared;

  initial begin
    up = 0;
    dn = 0;
    wide = 0;
    error = 0.0;
  end

  // The flops keep their state for as long as an edge is missing.
  always @(posedge reference) begin
    if (!up && !dn) ->started;
    reference_time = $realtime * 1e-12;
    up = 1;
    if (dn) compare();
  end

  always @(posedge fb) begin
    if (!up && !dn) ->started;
    fb_time = $realtime * 1e-12;
    dn = 1;
    if (up) compare();
  end

  // error is positive when fb is late
  task automatic compare();
    error = fb_time - reference_time;
    up <= #(pfd_reset * 1e12) 0;
    dn <= #(pfd_reset * 1e12) 0;
    ->compared;
  endtask

  // A pulse still running at the threshold after the first edge is wide.
  always @(started) begin
    #(wide_threshold * 1e12);
    wide = up || dn;
  end
endmodule
