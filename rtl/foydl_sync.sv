// Two-flop synchroniser for a level that is asynchronous to clk

module foydl_sync #(
  parameter logic ResetValue = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic in,
  output logic out
);

  logic first;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first <= ResetValue;
      out   <= ResetValue;
    end else begin
      first <= in;
      out   <= first;
    end
  end

endmodule
