// Catches a short asynchronous pulse and hands it to clk as at least one cycle

module foydl_pulse_catch (
  input  logic clk,
  input  logic rst_n,
  input  logic pulse,
  output logic seen
);

  logic caught;
  logic first;

  // The 4 to 6 ns skip pulse is shorter than a clk50 cycle, so it sets the
  // first flop asynchronously. That flop clears on the next clk edge after the
  // pulse has gone, and its recovery time is covered by the two flops behind it.
  // It has no reset of its own: the first clk edge without a pulse clears it,
  // and the flops behind it are held in reset until then.
  always_ff @(posedge clk or posedge pulse) begin
    if (pulse)
      caught <= 1'b1;
    else
      caught <= 1'b0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first <= 1'b0;
      seen  <= 1'b0;
    end else begin
      first <= caught;
      seen  <= first;
    end
  end

endmodule
