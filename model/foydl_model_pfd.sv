// Tri-state detector: two set-reset flops, reset after the overlap, held in reset by en low or skip

`timescale 1ns / 1fs

module foydl_model_pfd (
  input  logic ref_in,
  input  logic fb,
  input  logic sel,
  input  logic en,
  input  logic skip,
  output logic up,
  output logic dn
);

  import foydl_model_pkg::*;

  logic held;

  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  assign held = !en || skip;

  always @(posedge held) begin
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge ref_in)
    if (!held)
      up = 1'b1;

  // the ring's detector cell passes fb only through the sel gate
  always @(posedge fb)
    if (!held && sel)
      dn = 1'b1;

  always @(posedge up or posedge dn) begin
    if (up && dn) begin
      #(ns(overlap_s));
      up = 1'b0;
      dn = 1'b0;
    end
  end

endmodule
