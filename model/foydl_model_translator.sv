// Count translator: the terminal count to the logic as fcount_clk

`timescale 1ns / 1fs

module foydl_model_translator (
  input  logic tc,
  output logic fcount_clk
);

  assign fcount_clk = tc;

endmodule
