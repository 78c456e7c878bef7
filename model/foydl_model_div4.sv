// Reference divided by four (clk50), one gate delay after the reference edge

`timescale 1ns / 1fs

module foydl_model_div4 #(
  parameter real DelayNs = 0.15
) (
  input  logic ref_in,
  input  logic rst_n,
  output logic clk50
);

  logic [1:0] state = 2'd0;

  initial clk50 = 1'b0;

  always @(posedge ref_in or negedge rst_n) begin
    if (!rst_n) begin
      state = 2'd0;
      clk50 <= #(DelayNs) 1'b0;
    end else begin
      state = state + 2'd1;
      clk50 <= #(DelayNs) state[1];
    end
  end

endmodule
