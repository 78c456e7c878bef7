// Test input: the model's detector at the select window's close, one event a case

`timescale 1ns / 1fs

module tb_pfd_lone;

  import foydl_model_pkg::*;

  logic ref_in = 1'b0;
  logic fb = 1'b0;
  logic sel = 1'b0;
  logic en = 1'b1;
  logic skip = 1'b0;
  logic up;
  logic dn;
  string file_name;

  foydl_model_pfd pfd (.ref_in(ref_in), .fb(fb), .sel(sel), .en(en), .skip(skip), .up(up), .dn(dn));

  real up_rise, up_fall, dn_rise, dn_fall;
  always @(posedge up) up_rise = $realtime;
  always @(negedge up) up_fall = $realtime;
  always @(posedge dn) dn_rise = $realtime;
  always @(negedge dn) dn_fall = $realtime;

  // one event at time at: the ring's edge inside the window, the reference offset by late ns or absent
  task automatic event_at(input real at, input bit with_ref, input real late);
    #(at - $realtime - ns(sel_early_s));
    sel = 1'b1;
    fork
      begin
        #(ns(sel_early_s));
        fb = 1'b1;
        #(ns(sel_late_s));
        sel = 1'b0;
        #1.0;
        fb = 1'b0;
      end
      if (with_ref) begin
        #(ns(sel_early_s) + late);
        ref_in = 1'b1;
        #2.5;
        ref_in = 1'b0;
      end
    join
  endtask

  initial begin
    if (!$value$plusargs("params=%s", file_name))
      $fatal(1, "no +params=FILE given");
    read_parameters(file_name);

    event_at(10.0, 1'b1, 0.02);
    $display("normal_dn_ns = %.4f", dn_fall - dn_rise);
    $display("normal_overlap_ns = %.4f", up_fall - up_rise);

    event_at(20.0, 1'b0, 0.0);
    #3.0;
    $display("missing_dn_ns = %.4f", dn_fall - dn_rise);
    $display("missing_dn_after_close_ns = %.4f", dn_fall - (20.0 + ns(sel_late_s)));
    $display("missing_up_seen = %0d", up_rise > 15.0);

    // a reference with no window open stays set, as for a late ring's pull-in
    #(30.0 - $realtime);
    ref_in = 1'b1;
    #2.0;
    $display("lone_up_without_window = %0d", up);
    skip = 1'b1;
    #0.5;
    $display("up_after_skip = %0d", up);
    $finish;
  end

endmodule
