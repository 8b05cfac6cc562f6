// Charge pump
`timescale 1ps / 1fs

module pump (
  input  logic       up,
  input  logic       dn,
  input  logic       en,
  input  logic       clamp,
  input  logic [1:0] trim,
  input  real        tune,
  output real        current
);
  import menflat_params::*;

  // same step as the filter's tune update
  localparam real STEP = 100.0;

  real enabled_at, recovery;

  initial begin
    current = 0.0;
    enabled_at = 0.0;
  end

  always @(posedge en) enabled_at = $realtime * 1e-12;

  // The sink's servo recovers after en rises, to within 5% in cp_enable.
  task automatic update();
    recovery = 1.0 - $exp(-3.0 * ($realtime * 1e-12 - enabled_at) / cp_enable);
    if (!en || clamp) current = 0.0;
    else current = (up ? pump_up(trim, tune) : 0.0) - (dn ? recovery * pump_down(trim, tune) : 0.0);
  endtask

  always @(up or dn or en or clamp or trim) update();

  always #(STEP) if (up || dn) update();
endmodule
