// Select flop: the sel window around the ring's N-th edge, capture mode and the skip flag.
// The window opens sel_early_s before the N-th fb edge (one ring period after tc
// rises) and closes sel_late_s after it. It opens only while the reference is low,
// and an injection whose reference edge does not fall inside it raises skipped,
// unless no reference edge has come since the last such window.

`timescale 1ns / 1fs

module foydl_model_select (
  input  logic tc,
  input  logic fb,
  input  logic ref_in,
  input  logic inj_en,
  input  logic capture,
  input  real  period,
  output logic sel,
  output logic skipped,
  // window record of the last injection
  output real  open_time,
  output real  close_time,
  output real  ref_time,
  output real  ring_time,
  output logic taken,
  output int   injections
);

  import foydl_model_pkg::*;

  localparam real CaptureDelayNs = 0.02;

  logic window_armed;
  logic capture_window;
  logic edge_since_skip;

  initial begin
    sel            = 1'b0;
    skipped        = 1'b0;
    window_armed   = 1'b0;
    capture_window = 1'b0;
    edge_since_skip = 1'b1;
    taken          = 1'b0;
    injections     = 0;
    open_time      = 0.0;
    close_time     = 0.0;
    ref_time       = 0.0;
    ring_time      = 0.0;
  end

  task automatic flag_skip();
    skipped <= 1'b1;
    skipped <= #(ns(skip_pulse_s)) 1'b0;
  endtask

  // normal window from the terminal count
  always @(posedge tc) begin
    if (inj_en && !capture) begin
      #(ns(period - counter_delay_s - sel_early_s));
      if (inj_en && !capture) begin
        window_armed = 1'b1;
        taken        = 1'b0;
        open_time    = $realtime;
        if (ref_in)
          flag_skip();
        else
          sel = 1'b1;
      end
    end
  end

  // A window that never opened is still counted at the N-th edge, so every
  // reference cycle leaves one record.
  always @(posedge fb) begin
    if (window_armed) begin
      window_armed = 1'b0;
      ring_time    = $realtime;
      if (sel) begin
        #(ns(sel_late_s));
        sel        = 1'b0;
        close_time = $realtime;
        // select_ff's skip latch needs the reference edge itself, so a
        // reference that has stopped raises no more skips and leaves dn set.
        if (!taken && edge_since_skip)
          flag_skip();
        if (!taken)
          edge_since_skip = 1'b0;
      end else begin
        close_time = $realtime;
      end
      injections++;
    end
  end

  always @(posedge ref_in)
    edge_since_skip = 1'b1;

  always @(posedge ref_in) begin
    if (sel && !capture_window) begin
      taken    = 1'b1;
      ref_time = $realtime;
    end
  end

  // capture: sel high while the reference is low, so the ring waits for its edge
  always @(negedge ref_in) begin
    if (capture && inj_en) begin
      #(CaptureDelayNs);
      sel            = 1'b1;
      capture_window = 1'b1;
    end
  end

  always @(posedge ref_in) begin
    if (capture_window) begin
      #(ns(sel_late_s));
      sel            = 1'b0;
      capture_window = 1'b0;
    end
  end

endmodule
