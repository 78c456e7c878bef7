// Sampling flop: early is fb's level at the reference edge plus the flop's offset

`timescale 1ns / 1fs

module foydl_model_sampler (
  input  logic ref_in,
  input  logic fb,
  output logic early
);

  import foydl_model_pkg::*;

  // the last three fb transitions, newest first
  real  time0 = -1.0;
  real  time1 = -1.0;
  real  time2 = -1.0;
  logic value0 = 1'b0;
  logic value1 = 1'b0;
  logic value2 = 1'b0;
  real  sample_time;

  initial early = 1'b0;

  always @(fb) begin
    time2  = time1;
    value2 = value1;
    time1  = time0;
    value1 = value0;
    time0  = $realtime;
    value0 = fb;
  end

  function automatic logic level_at(input real when);
    if (time0 >= 0.0 && time0 <= when)
      return value0;
    if (time1 >= 0.0 && time1 <= when)
      return value1;
    if (time2 >= 0.0 && time2 <= when)
      return value2;
    return !value2;
  endfunction

  always @(posedge ref_in) begin
    sample_time = $realtime + ns(sampler_offset_s);
    if (sampler_offset_s > 0.0)
      #(ns(sampler_offset_s));
    early <= level_at(sample_time);
  end

endmodule
