// Loss-of-reference detector and divider release
`timescale 1ns / 1ps

module loss_detector (
  input  logic reference,
  input  logic fb2,
  input  logic reset_n,
  input  logic close_request,
  output logic loss,
  output logic loss_count,
  output logic hold,
  output logic pump_enable,
  output logic closed
);
  logic [1:0] reference_gray;
  logic [1:0] rise_seen, fall_seen;
  logic rise_primed, fall_primed;
  logic rise_toggle, fall_toggle, clear_toggle;
  logic release_seen, close_hold, close_release;
  logic request_1, request_2;

  // count reference edges in Gray code, so fb2 can sample them safely
  always_ff @(posedge reference or negedge reset_n)
    if (!reset_n) reference_gray <= 2'b00;
    else reference_gray <= {reference_gray[0], ~reference_gray[1]};

  // The count of fb2 edges since the last reference edge reaches 3 when the last three edges
  // all saw the same reference count. fb2 edges fall midway between reference edges in lock,
  // so the Gray count is sampled without a synchroniser.
  always_ff @(posedge fb2 or negedge reset_n)
    if (!reset_n) begin
      rise_seen <= 2'b00;
      rise_primed <= 1'b0;
      rise_toggle <= 1'b0;
    end else begin
      rise_seen <= reference_gray;
      rise_primed <= 1'b1;
      if (!loss && rise_primed && fall_primed && reference_gray == fall_seen && fall_seen == rise_seen)
        rise_toggle <= ~rise_toggle;
    end

  always_ff @(negedge fb2 or negedge reset_n)
    if (!reset_n) begin
      fall_seen <= 2'b00;
      fall_primed <= 1'b0;
      fall_toggle <= 1'b0;
    end else begin
      fall_seen <= reference_gray;
      fall_primed <= rise_primed;
      if (!loss && rise_primed && fall_primed && reference_gray == rise_seen && rise_seen == fall_seen)
        fall_toggle <= ~fall_toggle;
    end

  // Only one of the three toggles moves at a time, so the flag has no glitch.
  assign loss_count = rise_toggle ^ fall_toggle;
  assign loss = loss_count ^ clear_toggle;

  // Release on the first returning edge and clear the flag on the second. release_seen falls
  // only on the third edge, so hold never sees loss and release_seen change together.
  always_ff @(posedge reference or negedge reset_n)
    if (!reset_n) begin
      release_seen <= 1'b0;
      clear_toggle <= 1'b0;
    end else if (loss) begin
      release_seen <= 1'b1;
      if (release_seen) clear_toggle <= ~clear_toggle;
    end else begin
      release_seen <= 1'b0;
    end

  // Close the loop through the same release: hold for one period, release, enable on the next edge.
  always_ff @(posedge reference or negedge reset_n)
    if (!reset_n) begin
      request_1 <= 1'b0;
      request_2 <= 1'b0;
      close_hold <= 1'b0;
      close_release <= 1'b0;
      closed <= 1'b0;
    end else begin
      request_1 <= close_request;
      request_2 <= request_1;
      close_hold <= request_2 && !closed && !close_hold && !close_release && !loss;
      close_release <= close_hold;
      if (!request_2) closed <= 1'b0;
      else if (close_release) closed <= 1'b1;
    end

  assign hold = close_hold || (loss && !release_seen);
  assign pump_enable = closed && !loss && !close_hold && !close_release;
endmodule
