// Feedback dividers tspc2 to tspc5
`timescale 1ps / 1fs

module dividers (
  input  logic clock4,
  input  logic hold,
  output logic fb,
  output logic tap,
  output logic fb2
);
  import menflat_params::*;

  logic [2:0] count;

  initial begin
    count = 3'd0;
    fb = 0;
    tap = 0;
    fb2 = 0;
  end

  // Hold keeps the chain in the state just after a rising fb edge, so the first fb edge after
  // release comes eight divide-by-4 periods, one reference period, later.
  always @(posedge clock4) begin
    count = hold ? 3'd4 : count + 3'd1;
    fb <= #(fb_delay * 1e12) count[2];
    tap <= #(tap_delay * 1e12) count[1];
  end

  // tspc5 is clocked from fbb, so fb2 toggles on the falling edge of fb
  always @(negedge fb) fb2 = ~fb2;
endmodule
