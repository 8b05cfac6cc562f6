// Oscillator tail current through its gate filter
`timescale 1ps / 1fs

module tail_current (
  input  logic en_bias,
  input  logic clamp,
  output real  share
);
  import menflat_params::*;

  localparam real UPDATE = 20000.0;

  real enabled_at, released_at, released_share;
  bit released;

  initial begin
    share = 0.0;
    enabled_at = 0.0;
    released = 0;
  end

  always @(posedge en_bias) begin
    enabled_at = $realtime * 1e-12;
    released = 0;
  end

  // While tune is clamped the tail follows its start from en_bias. Once the clamp is released
  // it relaxes to its settled value with the filter's time constant.
  always @(negedge clamp) begin
    released_at = $realtime * 1e-12;
    released_share = share;
    released = en_bias;
  end

  always @(posedge clamp) released = 0;

  always begin
    #(UPDATE);
    if (!en_bias) share = 0.0;
    else if (released)
      share = 1.0 + (released_share - 1.0) * $exp(-($realtime * 1e-12 - released_at) / tail_tau);
    else
      share = tail_share_at($realtime * 1e-12 - enabled_at);
  end
endmodule
