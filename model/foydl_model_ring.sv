// Delay line through vtoi: the crossed half period from the multiplexer output to fb

`timescale 1ns / 1fs

module foydl_model_ring (
  input  logic       mux_out,
  input  logic [3:0] band,
  input  real        vctrl,
  input  logic       standby,
  output logic       fb,
  output real        period
);

  import foydl_model_pkg::*;

  initial begin
    fb     = 1'b0;
    period = 0.0;
  end

  // A band that the bench did not fit holds the ring still, so nothing can
  // count or lock on it. A change to a fitted band starts the ring again.
  always @(mux_out or negedge standby or band) begin
    if (loaded && !standby && fitted(band)) begin
      period = period_at(band, vctrl);
      fb <= #(ns(0.5 * period)) !mux_out;
    end
  end

  // first kick once the parameters are in
  initial begin
    wait (loaded);
    #1;
    if (!standby && fitted(band)) begin
      period = period_at(band, vctrl);
      fb <= #(ns(0.5 * period)) !mux_out;
    end
  end

endmodule
