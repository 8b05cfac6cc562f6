// Short reference period detector on the tap
`timescale 1ns / 1ps

module short_period_detector (
  input  logic reference,
  input  logic tap,
  input  logic reset_n,
  input  logic window,
  output logic short_period
);
  // A normal period holds at least 3 tap edges, both kinds counted, down to 25% slow. An extra
  // edge splits a period in two, and up to 25% fast one of the two holds at most 2.
  localparam logic [3:0] SHORT_EDGES = 4'd2;

  logic [2:0] rise_gray, fall_gray;
  logic [2:0] rise_1, rise_2, rise_last, fall_1, fall_2, fall_last;
  logic [2:0] rise_edges, fall_edges;
  logic [3:0] edges;
  logic open_1, open_2, open_seen, armed, short_seen;

  function automatic logic [2:0] to_binary(input logic [2:0] gray);
    return {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
  endfunction

  function automatic logic [2:0] gray_next(input logic [2:0] gray);
    logic [2:0] binary;
    binary = to_binary(gray) + 1'b1;
    return binary ^ (binary >> 1);
  endfunction

  // count each edge of the tap in Gray code
  always_ff @(posedge tap or negedge reset_n)
    if (!reset_n) rise_gray <= '0;
    else rise_gray <= gray_next(rise_gray);

  always_ff @(negedge tap or negedge reset_n)
    if (!reset_n) fall_gray <= '0;
    else fall_gray <= gray_next(fall_gray);

  // Sample both counts on every reference edge through two flops. The difference of two
  // samples is the count of tap edges in the period between them, and it is registered two
  // periods after that period ends, so the adder has a whole period even after a short one.
  assign rise_edges = to_binary(rise_2) - to_binary(rise_last);
  assign fall_edges = to_binary(fall_2) - to_binary(fall_last);
  assign edges = rise_edges + fall_edges;

  // Arm at the first window and hold a flag until the next window opens. Before the first
  // window the oscillator may not run, and every period would look short. The comparison
  // passes one more flop, so that the clear drops the last period before the window and keeps
  // the first one inside it.
  always_ff @(posedge reference or negedge reset_n)
    if (!reset_n) begin
      {rise_1, rise_2, rise_last, fall_1, fall_2, fall_last} <= '0;
      {open_1, open_2, open_seen, armed, short_seen} <= '0;
      short_period <= 1'b0;
    end else begin
      {rise_last, rise_2, rise_1} <= {rise_2, rise_1, rise_gray};
      {fall_last, fall_2, fall_1} <= {fall_2, fall_1, fall_gray};
      {open_seen, open_2, open_1} <= {open_2, open_1, window};
      short_seen <= edges <= SHORT_EDGES;
      if (open_2 && !open_seen) begin
        armed <= 1'b1;
        short_period <= 1'b0;
      end else if (armed && short_seen) begin
        short_period <= 1'b1;
      end
    end
endmodule
