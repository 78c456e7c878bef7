// Delay line through vtoi: the crossed half period from the multiplexer output to fb

`timescale 1ns / 1fs

module foydl_model_ring (
  input  logic       mux_out,
  input  logic       injected,
  input  logic [3:0] band,
  input  real        vctrl,
  input  logic       standby,
  output logic       fb,
  output real        period
);

  import foydl_model_pkg::*;

  realtime last_edge;
  real     departure;
  real     seen_vctrl;
  realtime seen_at;

  initial begin
    fb        = 1'b0;
    period    = 0.0;
    last_edge = 0.0;
    seen_vctrl = 0.0;
    seen_at   = -1.0;
  end

  // The tail current and the stage swings follow vctrl through the V-to-I and
  // the swing replica, so the period follows it with the fitted first-order
  // lag. Between two edges vctrl is taken as steady, which holds because the
  // edges come every half period and the lag is about two nanoseconds.
  function automatic real lagged(input real now_vctrl);
    if (seen_at < 0.0 || lag_s <= 0.0)
      seen_vctrl = now_vctrl;
    else
      seen_vctrl = now_vctrl + (seen_vctrl - now_vctrl) * $exp(-($realtime - seen_at) * 1.0e-9 / lag_s);
    seen_at = $realtime;
    return seen_vctrl;
  endfunction

  // Memory of the line: an injected edge that follows a longer level at the
  // multiplexer output comes out later, by alpha times the difference from a
  // half period. The ring's own edges carry it on only through the loop, since
  // alpha is measured on the injected edge's delay to fb, and applying it to
  // every edge doubled the alternation of the loop's answer to a step.
  // The difference is limited to a tenth of a period, because a level held much
  // longer (capture, a start) lets the stages settle. A band that the bench did
  // not fit holds the ring still, so nothing can count or lock on it.
  always @(mux_out or negedge standby) begin
    if (loaded && !standby && fitted(band)) begin
      period = period_at(band, lagged(vctrl));
      departure = last_edge == 0.0 || !injected ? 0.0 : ($realtime - last_edge) * 1.0e-9 - 0.5 * period;
      if (departure > 0.1 * period)
        departure = 0.1 * period;
      else if (departure < -0.1 * period)
        departure = -0.1 * period;
      last_edge = $realtime;
      fb <= #(ns(0.5 * period + alpha * departure)) !mux_out;
    end
  end

  // a change to a fitted band starts a held ring again
  always @(band) begin
    if (loaded && !standby && fitted(band)) begin
      period = period_at(band, lagged(vctrl));
      fb <= #(ns(0.5 * period)) !mux_out;
    end
  end

  // first kick once the parameters are in
  initial begin
    wait (loaded);
    #1;
    if (!standby && fitted(band)) begin
      period = period_at(band, lagged(vctrl));
      fb <= #(ns(0.5 * period)) !mux_out;
    end
  end

endmodule
