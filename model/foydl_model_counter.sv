// Divide by 12, 14 or 16 on rising fb edges; tc is high from edge N - 1 to edge N

`timescale 1ns / 1fs

module foydl_model_counter (
  input  logic       clk,
  input  logic [1:0] nsel,
  input  logic       load,
  output logic       tc
);

  import foydl_model_pkg::*;

  int count = 0;
  int modulus;

  initial tc = 1'b0;

  assign modulus = nsel == 2'd0 ? 12 : nsel == 2'd1 ? 14 : 16;

  always @(posedge clk or posedge load) begin
    if (load) begin
      count = 0;
      tc <= #(ns(counter_delay_s)) 1'b0;
    end else begin
      count = (count + 1) % modulus;
      tc <= #(ns(counter_delay_s)) count == modulus - 1;
    end
  end

endmodule
