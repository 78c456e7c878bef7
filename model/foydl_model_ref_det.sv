// Reference detector: ref_ok falls a fixed time after the last rising reference edge

`timescale 1ns / 1fs

module foydl_model_ref_det #(
  parameter real TimeoutNs = 50.0,
  parameter real RiseNs    = 0.75
) (
  input  logic ref_in,
  output logic ref_ok
);

  int edges = 0;
  int expired;

  initial ref_ok = 1'b0;

  // Each edge sends its own number ahead by the timeout; ref_ok falls when
  // the number that arrives is still the latest.
  always @(posedge ref_in) begin
    edges++;
    ref_ok  <= #(RiseNs) 1'b1;
    expired <= #(TimeoutNs) edges;
  end

  always @(expired)
    if (expired == edges)
      ref_ok = 1'b0;

endmodule
