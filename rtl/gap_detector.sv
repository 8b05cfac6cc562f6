// Missing reference edge detector on the tap
`timescale 1ns / 1ps

module gap_detector (
  input  logic reference,
  input  logic tap,
  input  logic reset_n,
  input  logic window,
  output logic rise_gap,
  output logic fall_gap
);
  // Both halves restart on neighbouring tap edges, so the count of both edges reaches 7 on the
  // edge that brings its own half to 4. Each half then needs only its own count, and no path
  // runs from one tap edge to the other.
  localparam logic [2:0] HALF_GAP_EDGES = 3'd4;

  logic [1:0] reference_gray, rise_1, rise_2, rise_seen, fall_1, fall_2, fall_seen;
  logic [2:0] rise_count, fall_count;
  logic rise_open_1, rise_open_2, rise_open_seen, fall_open_1, fall_open_2, fall_open_seen;

  // count reference edges in Gray code
  always_ff @(posedge reference or negedge reset_n)
    if (!reset_n) reference_gray <= 2'b00;
    else reference_gray <= {reference_gray[0], ~reference_gray[1]};

  // Bring the Gray count and the window into each half through two flops of its own. A shared
  // synchroniser would let both halves restart a whole tap period late together, and a normal
  // period could then count 6.
  always_ff @(posedge tap or negedge reset_n)
    if (!reset_n) {rise_1, rise_2, rise_open_1, rise_open_2} <= '0;
    else {rise_2, rise_1, rise_open_2, rise_open_1} <= {rise_1, reference_gray, rise_open_1, window};

  always_ff @(negedge tap or negedge reset_n)
    if (!reset_n) {fall_1, fall_2, fall_open_1, fall_open_2} <= '0;
    else {fall_2, fall_1, fall_open_2, fall_open_1} <= {fall_1, reference_gray, fall_open_1, window};

  // Restart at one on the first edge that sees a new reference count, and saturate. The counts
  // start saturated, so only a restart leads to a flag, and neither reset nor a long loss does.
  // A flag holds until the next window opens, however many gaps follow it.
  always_ff @(posedge tap or negedge reset_n)
    if (!reset_n) begin
      rise_seen <= 2'b00;
      rise_open_seen <= 1'b0;
      rise_count <= HALF_GAP_EDGES;
      rise_gap <= 1'b0;
    end else begin
      rise_seen <= rise_2;
      rise_open_seen <= rise_open_2;
      if (rise_2 != rise_seen) rise_count <= 3'd1;
      else if (rise_count != HALF_GAP_EDGES) rise_count <= rise_count + 1'b1;
      if (rise_2 == rise_seen && rise_count == HALF_GAP_EDGES - 1'b1) rise_gap <= 1'b1;
      else if (rise_open_2 && !rise_open_seen) rise_gap <= 1'b0;
    end

  always_ff @(negedge tap or negedge reset_n)
    if (!reset_n) begin
      fall_seen <= 2'b00;
      fall_open_seen <= 1'b0;
      fall_count <= HALF_GAP_EDGES;
      fall_gap <= 1'b0;
    end else begin
      fall_seen <= fall_2;
      fall_open_seen <= fall_open_2;
      if (fall_2 != fall_seen) fall_count <= 3'd1;
      else if (fall_count != HALF_GAP_EDGES) fall_count <= fall_count + 1'b1;
      if (fall_2 == fall_seen && fall_count == HALF_GAP_EDGES - 1'b1) fall_gap <= 1'b1;
      else if (fall_open_2 && !fall_open_seen) fall_gap <= 1'b0;
    end
endmodule
