// Missing reference edge detector on the tap
`timescale 1ns / 1ps

module gap_detector (
  input  logic       reference,
  input  logic       tap,
  input  logic       reset_n,
  output logic [1:0] gap_count
);
  // Both halves restart on neighbouring tap edges, so the count of both edges reaches 7 on the
  // edge that brings its own half to 4. Each half then needs only its own count, and no path
  // runs from one tap edge to the other.
  localparam logic [2:0] HALF_GAP_EDGES = 3'd4;

  logic [1:0] reference_gray, rise_1, rise_2, rise_seen, fall_1, fall_2, fall_seen;
  logic [2:0] rise_count, fall_count;
  logic rise_toggle, fall_toggle;

  // count reference edges in Gray code
  always_ff @(posedge reference or negedge reset_n)
    if (!reset_n) reference_gray <= 2'b00;
    else reference_gray <= {reference_gray[0], ~reference_gray[1]};

  // Bring the Gray count into each half through two flops of its own. A shared synchroniser
  // would let both halves restart a whole tap period late together, and a normal period could
  // then count 6.
  always_ff @(posedge tap or negedge reset_n)
    if (!reset_n) {rise_1, rise_2} <= '0;
    else {rise_2, rise_1} <= {rise_1, reference_gray};

  always_ff @(negedge tap or negedge reset_n)
    if (!reset_n) {fall_1, fall_2} <= '0;
    else {fall_2, fall_1} <= {fall_1, reference_gray};

  // Restart at one on the first edge that sees a new reference count, and saturate. Only an
  // edge that counts on can flag, so a restart after a long loss never does.
  always_ff @(posedge tap or negedge reset_n)
    if (!reset_n) begin
      rise_seen <= 2'b00;
      rise_count <= '0;
      rise_toggle <= 1'b0;
    end else begin
      rise_seen <= rise_2;
      if (rise_2 != rise_seen) rise_count <= 3'd1;
      else if (rise_count != HALF_GAP_EDGES) begin
        rise_count <= rise_count + 1'b1;
        if (rise_count == HALF_GAP_EDGES - 1'b1) rise_toggle <= ~rise_toggle;
      end
    end

  always_ff @(negedge tap or negedge reset_n)
    if (!reset_n) begin
      fall_seen <= 2'b00;
      fall_count <= '0;
      fall_toggle <= 1'b0;
    end else begin
      fall_seen <= fall_2;
      if (fall_2 != fall_seen) fall_count <= 3'd1;
      else if (fall_count != HALF_GAP_EDGES) begin
        fall_count <= fall_count + 1'b1;
        if (fall_count == HALF_GAP_EDGES - 1'b1) fall_toggle <= ~fall_toggle;
      end
    end

  // Both halves often flag the same gap, so each toggle crosses on its own bit.
  assign gap_count = {fall_toggle, rise_toggle};
endmodule
