// Cold start of the logic around the model

`timescale 1ns / 1fs

module tb_cold_start;

  foydl_closed_loop bench ();

  localparam real TimeoutNs = 30000.0;
  localparam real HoldNs    = 2000.0;

  int  n;
  int  manual;
  real start_pct;
  bit  have_start;
  real lock_time;
  bit  held;

  initial begin
    if (!$value$plusargs("n=%d", n))
      n = 16;
    if (n != 12 && n != 14 && n != 16)
      $fatal(1, "tb_cold_start: +n must be 12, 14 or 16");
    have_start = $value$plusargs("start_pct=%f", start_pct);
    if (!$value$plusargs("band=%d", manual))
      manual = -1;

    bench.release_reset(n, manual);
  end

  // the ring leaves the preset this far off its target
  initial begin
    @(posedge bench.rst_n);
    @(negedge bench.preset_en);
    if (have_start)
      bench.offset_start(start_pct);
  end

  initial begin
    @(posedge bench.rst_n);
    fork
      begin
        wait (bench.locked || bench.cal_fail);
      end
      begin
        #(TimeoutNs);
      end
    join_any
    lock_time = $realtime;
    held = bench.locked;
    if (held) begin
      fork
        begin
          @(negedge bench.locked);
          held = 0;
        end
        begin
          #(HoldNs);
        end
      join_any
    end

    $display("locked = %0d", held);
    $display("cold_lock_us = %0.4f", bench.locked || held ? (lock_time - bench.release_time) / 1000.0 : -1.0);
    $display("band = %0d", bench.band);
    $display("icp = %0d", bench.icp);
    $display("trim = %0d", bench.trim);
    $display("preset = %0d", bench.preset);
    $display("cal_fail = %0d", bench.cal_fail);
    $display("loop_gain_g = %0.4f", bench.loop_gain());
    $display("vctrl_v = %0.4f", bench.model.vctrl);
    $display("acquire_vctrl_min_v = %0.4f", bench.acquire_vctrl_min);
    $display("acquire_vctrl_max_v = %0.4f", bench.acquire_vctrl_max);
    $display("model_violations = %0d", bench.model.checks.violations);
    $finish(0);
  end

endmodule
