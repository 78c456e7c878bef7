// Tri-state detector: two set-reset flops, reset after the overlap, held in reset by en low or skip,
// and reset at the select window's close when it holds only one of up and dn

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

  // An event with an edge missing ends with the window, while a normal event,
  // with both set by then, keeps its whole overlap. lone_reset_s is the
  // detector's own delay from sel's fall to the lone flop's clear; its default
  // is the detector bench's lone dn width at tt (424 ps) less the 100 ps from
  // the ring's edge to sel's fall.
  always @(negedge sel) begin
    #(ns(lone_reset_s));
    if (up != dn) begin
      up = 1'b0;
      dn = 1'b0;
    end
  end

  always @(posedge up or posedge dn) begin
    if (up && dn) begin
      #(ns(overlap_s));
      up = 1'b0;
      dn = 1'b0;
    end
  end

endmodule
