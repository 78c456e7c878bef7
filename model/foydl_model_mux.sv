// Injection multiplexer: A (reference) while sel is high, B (fb) otherwise

`timescale 1ns / 1fs

module foydl_model_mux (
  input  logic a,
  input  logic b,
  input  logic sel,
  output logic out
);

  import foydl_model_pkg::*;

  initial out = 1'b0;

  always @(a or b or sel)
    out <= #(ns(mux_delay_s)) sel ? a : b;

endmodule
