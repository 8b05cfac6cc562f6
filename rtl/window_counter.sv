// Edge counter with a handshaked window
`timescale 1ns / 1ps

module window_counter #(
  parameter int WIDTH = 10,
  parameter bit BOTH_EDGES = 1
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic             window,
  output logic [WIDTH-1:0] count,
  output logic             done
);
  logic open_1, open_2, open_3;
  logic [WIDTH-1:0] rise_count, fall_count;
  logic fall_open;

  // bring the window level into this domain
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) {open_1, open_2, open_3, done} <= '0;
    else {done, open_3, open_2, open_1} <= {open_3, open_2, open_1, window};

  // count rising edges, restarting at each opening
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) rise_count <= '0;
    else if (open_2) rise_count <= (open_3 ? rise_count : '0) + 1'b1;

  // Count falling edges through a synchroniser of their own, so the two halves of the window
  // end on different edges and the sum resolves one edge, not two.
  generate
    if (BOTH_EDGES) begin : falling
      logic fall_1, fall_2;

      always_ff @(negedge clock or negedge reset_n)
        if (!reset_n) begin
          {fall_1, fall_2, fall_open} <= '0;
          fall_count <= '0;
        end else begin
          {fall_open, fall_2, fall_1} <= {fall_2, fall_1, window};
          if (fall_2) fall_count <= (fall_open ? fall_count : '0) + 1'b1;
        end
    end else begin : rising_only
      assign fall_open = 1'b0;
      assign fall_count = '0;
    end
  endgenerate

  // The logic domain reads the sum only after done follows the window, when both halves are still.
  assign count = rise_count + fall_count;
endmodule
