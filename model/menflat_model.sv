// menflat analog top, real-number model
`timescale 1ps / 1fs

module menflat_model (
  input  logic ref_clock,
  input  logic en_bias,
  input  logic en_ldo,
  input  logic en_cp,
  input  logic clamp,
  input  logic band3,
  input  logic band2,
  input  logic band1,
  input  logic band0,
  input  logic trim1,
  input  logic trim0,
  input  logic hold,
  output logic clk_fab,
  output logic fb,
  output logic tap,
  output logic wide,
  output logic ref2,
  output logic fb2
);
  // tspc_ref clock to output, not fitted
  localparam real REF2_DELAY = 100.0;

  logic bias_ready, regulators_ready, clock4, up, dn;
  real vreg_level, vclamp_level, tune, current, error, tail;

  supplies supply (.en_bias, .en_ldo, .bias_ready, .regulators_ready, .vreg_level, .vclamp_level);

  tail_current tail_filter (.en_bias, .clamp, .share(tail));

  oscillator vco (.running(regulators_ready), .band({band3, band2, band1, band0}), .tune, .tail, .clock4);

  dividers divider (.clock4, .hold, .fb, .tap, .fb2);

  pfd detector (.reference(ref_clock), .fb, .up, .dn, .wide, .error);

  pump charge_pump (.up, .dn, .en(en_cp), .clamp, .trim({trim1, trim0}), .tune, .current);

  loop_filter filter (.current, .vreg_level, .vclamp_level, .clamp, .tune);

  assign clk_fab = clock4;

  initial ref2 = 0;
  always @(posedge ref_clock) ref2 <= #(REF2_DELAY) ~ref2;
endmodule
