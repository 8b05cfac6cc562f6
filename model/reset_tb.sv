// Reset test of the logic
`timescale 1ns / 1ps

module reset_tb;
  logic clock = 0, reference = 0, reset_n = 1, tap = 0, fb = 0, fb2 = 0, wide = 0;
  logic register_write = 0;
  logic [1:0] register_address = 0;
  logic [7:0] register_write_data = 0;
  wire [7:0] register_read_data;
  wire en_bias, en_ldo, en_cp, clamp, hold, lock, lor, cal_fail;
  wire [3:0] band;
  wire [1:0] trim;
  int unknown, checks;

  menflat_logic dut (.*);

  // Count every output bit that is X or Z.
  task automatic check(input string when);
    logic [25:0] outputs;
    outputs = {register_read_data, en_bias, en_ldo, en_cp, clamp, band, trim, hold, lock, lor, cal_fail};
    checks++;
    for (int n = 0; n < $bits(outputs); n++)
      if (outputs[n] === 1'bx || outputs[n] === 1'bz) begin
        unknown++;
        $display("unknown output bit %0d %s: %b", n, when, outputs);
      end
  endtask

  // Assert reset with no clock running, then release it under running clocks.
  initial begin
    #1 reset_n = 0;
    #5 check("in reset, clocks stopped");
    fork
      forever #3.2 reference = ~reference;
      forever #6.4 clock = ~clock;
      forever #1.6 tap = ~tap;
      forever #3.2 fb = ~fb;
      forever #6.4 fb2 = ~fb2;
    join_none
    #40 check("in reset, clocks running");
    reset_n = 1;
    repeat (20) begin
      @(negedge clock);
      check("after reset");
    end
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
