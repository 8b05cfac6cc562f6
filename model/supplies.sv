// Bias and regulator start
`timescale 1ps / 1fs

module supplies (
  input  logic en_bias,
  input  logic en_ldo,
  output logic bias_ready,
  output logic regulators_ready,
  output real  vreg_level,
  output real  vclamp_level
);
  import menflat_params::*;

  real bias_enabled_at, ldo_enabled_at;

  initial begin
    bias_ready = 0;
    regulators_ready = 0;
    vreg_level = 0.0;
    vclamp_level = 0.0;
  end

  always @(posedge en_bias) bias_enabled_at = $realtime * 1e-12;
  always @(posedge en_ldo) ldo_enabled_at = $realtime * 1e-12;

  // The regulators start from the bias cell's reference, so their start counts from the later of the two.
  always #1000 begin
    bias_ready = en_bias && $realtime * 1e-12 - bias_enabled_at >= bias_start;
    regulators_ready = en_ldo && bias_ready
      && $realtime * 1e-12 - (ldo_enabled_at > bias_enabled_at + bias_start ? ldo_enabled_at : bias_enabled_at + bias_start) >= ldo_start;
    vclamp_level = bias_ready ? vclamp : 0.0;
    vreg_level = regulators_ready ? vreg : 0.0;
  end
endmodule
