// Self-checking logic bench around the model, one case a run

`timescale 1ns / 1fs

module tb_logic;

  import foydl_model_pkg::*;

  foydl_closed_loop bench ();

  localparam real ColdLimitNs = 10000.0;

  string case_name;
  int    failures = 0;
  int    n;
  real   start_pct;
  bit    have_start;
  int    expect_band;

  // register addresses
  localparam logic [3:0] Ctrl     = 4'd0;
  localparam logic [3:0] Band     = 4'd1;
  localparam logic [3:0] Trim     = 4'd2;
  localparam logic [3:0] Icp      = 4'd3;
  localparam logic [3:0] Status   = 4'd4;
  localparam logic [3:0] FcountLo = 4'd5;

  task automatic check(input string name, input bit passed);
    if (passed) begin
      $display("check %s pass", name);
    end else begin
      failures++;
      $display("check %s FAIL at %0.1f ns", name, $realtime);
    end
  endtask

  // waits up to a number of clk50 cycles for locked to reach a level; seen is 1 if it came
  task automatic wait_lock(input bit level, input int cycles, output bit seen);
    seen = 0;
    repeat (cycles) begin
      @(posedge bench.clk50);
      if (bench.locked == level) begin
        seen = 1;
        break;
      end
    end
  endtask

  // every logic output in one word, to see that nothing moves
  function automatic logic [30:0] outputs();
    return {bench.locked, bench.cal_fail, bench.band, bench.nsel, bench.icp, bench.trim, bench.preset,
            bench.preset_en, bench.iso, bench.inj_en, bench.capture, bench.load, bench.pump_en,
            bench.standby};
  endfunction

  // the same without the trim, which dithers by one code in lock
  function automatic logic [30:0] outputs_but_trim();
    return outputs() & ~(31'h7f << 13);
  endfunction

  // detector held while a skip is flagged
  int held_violations = 0;
  always @(posedge bench.model.up or posedge bench.model.dn)
    if (bench.skipped)
      held_violations++;

  logic [7:0] saved [4];

  // bad writes: reserved address, read-only register, code out of range, nsel = 3
  logic [3:0] bad_address [9] = '{4'd7, 4'd15, FcountLo, Ctrl, Ctrl, Band, Trim, Icp, Status};
  logic [7:0] bad_data    [9] = '{8'h00, 8'h01, 8'h00, 8'h4d, 8'hc9, 8'h10, 8'h80, 8'h10, 8'h20};
  string      bad_name    [9] = '{"reserved_7", "reserved_15", "fcount_read_only", "nsel_3",
                                  "ctrl_bit7", "band_16", "trim_128", "icp_16", "status_bit5"};

  int skips = 0;
  always @(posedge bench.skipped)
    skips++;

  // counts the logic starts, and the last clk50 edge
  int  short_counts = 0;
  int  long_counts = 0;
  real last_clk50 = 0.0;
  always @(posedge bench.clk50) begin
    last_clk50 = $realtime;
    if (bench.logic_top.count_start) begin
      if (bench.logic_top.count_long)
        long_counts++;
      else
        short_counts++;
    end
  end

  // first fall of locked, pump_en and inj_en after a reference stop
  bit  watch_stop = 0;
  real locked_stop = -1.0;
  real pump_stop = -1.0;
  real inj_stop = -1.0;
  real vctrl_stop;
  always @(negedge bench.locked)
    if (watch_stop && locked_stop < 0.0) begin
      locked_stop = $realtime;
      vctrl_stop  = bench.model.vctrl;
    end
  real rail_stop = -1.0;
  always @(bench.model.vctrl)
    if (watch_stop && rail_stop < 0.0 && (bench.model.vctrl <= 0.001 || bench.model.vctrl >= 1.199))
      rail_stop = $realtime;
  always @(negedge bench.pump_en)
    if (watch_stop && pump_stop < 0.0)
      pump_stop = $realtime;
  always @(negedge bench.inj_en)
    if (watch_stop && inj_stop < 0.0)
      inj_stop = $realtime;

  // the nsel pins and locked, each change time after a write
  real nsel_change = -1.0;
  real locked_fall = -1.0;
  bit  watch_nsel = 0;
  always @(bench.nsel)
    if (watch_nsel && nsel_change < 0.0)
      nsel_change = $realtime;
  always @(negedge bench.locked)
    if (watch_nsel && locked_fall < 0.0)
      locked_fall = $realtime;

  // the ring leaves the preset this far off its target
  initial begin
    wait (bench.rst_n);
    @(negedge bench.preset_en);
    if (have_start)
      bench.offset_start(start_pct);
  end

  initial begin
    bit          seen;
    logic [7:0]  value;
    logic [30:0] frozen;
    int          trim_locked;
    int          band_locked;
    logic [19:0] codes;
    int          level;
    string       stop;
    real         last_edge;
    logic [3:0]  band_stop;
    logic [2:0]  icp_stop;
    logic [5:0]  preset_stop;
    real         drift_pct;

    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "tb_logic: +case=NAME is needed");
    if (!$value$plusargs("n=%d", n))
      n = 16;
    have_start = $value$plusargs("start_pct=%f", start_pct);
    if (!$value$plusargs("expect_band=%d", expect_band))
      expect_band = -1;

    bench.release_reset(n);

    if (case_name == "cold") begin
      wait_lock(1'b1, int'(ColdLimitNs / 20.0), seen);
      check($sformatf("cold_%0d_%s_locks_in_10us", n, start_pct >= 0 ? "fast" : "slow"), seen);
      check($sformatf("cold_%0d_no_cal_fail", n), !bench.cal_fail);
      check($sformatf("cold_%0d_acquisition_inside_vctrl_window", n),
            bench.acquire_vctrl_min >= 0.35 && bench.acquire_vctrl_max <= 0.80);
      $display("cold_acquire_vctrl_min_v = %0.4f", bench.acquire_vctrl_min);
      $display("cold_acquire_vctrl_max_v = %0.4f", bench.acquire_vctrl_max);
      $display("cold_bandwidth_mhz = %0.3f", bench.loop_bandwidth_hz() / 1.0e6);
      $display("cold_icp = %0d", bench.icp);
      check($sformatf("cold_%0d_bandwidth_in_window", n),
            bench.loop_bandwidth_hz() >= 8.0e6 && bench.loop_bandwidth_hz() <= 15.0e6);
      bench.read_register(Status, value);
      check($sformatf("cold_%0d_status_locked_not_busy", n), value[0] && !value[3]);
      wait_lock(1'b0, 100, seen);
      check($sformatf("cold_%0d_lock_held_2us", n), !seen);
      $display("cold_lock_us = %0.3f", ($realtime - 2000.0 - bench.release_time) / 1000.0);

    end else if (case_name == "band_edge") begin
      wait_lock(1'b1, int'(ColdLimitNs / 20.0), seen);
      check("band_edge_locks", seen);
      check("band_edge_band_holds_target_nearest_centre", expect_band < 0 || bench.band == expect_band);
      check("band_edge_preset_inside_span", bench.preset >= 8 && bench.preset <= 55);

    end else if (case_name == "skip") begin
      wait_lock(1'b1, int'(ColdLimitNs / 20.0), seen);
      check("skip_locks_first", seen);
      #1000;
      bench.write_register(Status, 8'h02);
      held_violations = 0;
      skips = 0;
      @(negedge bench.ref_in);
      // one reference edge comes 150 ps late, after the window has closed
      bench.reference.late_once_ns = 0.150;
      wait_lock(1'b0, 10, seen);
      check("skip_flagged", skips > 0);
      check("skip_drops_lock", seen);
      check("skip_detector_held", held_violations == 0);
      bench.read_register(Status, value);
      check("skip_status_loss_of_lock", value[1]);
      wait_lock(1'b1, 250, seen);
      check("skip_lock_regained_in_5us", seen);

    end else if (case_name == "relock") begin
      wait_lock(1'b1, int'(ColdLimitNs / 20.0), seen);
      check("relock_locks_first", seen);
      #1000;
      trim_locked = bench.trim;
      // a 40 ps jump of the pump's offset holds the early samples at one sign
      shift_offset(40.0e-12);
      wait_lock(1'b0, 250, seen);
      check("relock_loss_detected", seen);
      check("relock_no_skip", skips == 0);
      bench.read_register(Status, value);
      check("relock_status_loss_of_lock", value[1]);
      wait_lock(1'b1, 500, seen);
      check("relock_lock_regained_in_10us", seen);
      check("relock_trim_followed", trim_locked - bench.trim >= 20);

    end else if (case_name == "half_cycle") begin
      wait_lock(1'b1, int'(ColdLimitNs / 20.0), seen);
      check("half_cycle_locks_first", seen);
      #1000;
      // every later reference edge comes half a reference cycle early
      bench.reference.phase_ns = -2.5;
      wait_lock(1'b0, 10, seen);
      check("half_cycle_drops_lock", seen);
      wait_lock(1'b1, 500, seen);
      check("half_cycle_lock_regained_in_10us", seen);
      check("half_cycle_vctrl_back_in_window", bench.model.vctrl >= 0.40 && bench.model.vctrl <= 0.75);

    end else if (case_name == "cal_fail") begin
      repeat (1000) begin
        @(posedge bench.clk50);
        if (bench.cal_fail)
          break;
      end
      check("cal_fail_set", bench.cal_fail);
      repeat (2) @(posedge bench.clk50);
      frozen = outputs();
      repeat (100) begin
        @(posedge bench.clk50);
        if (outputs() != frozen)
          break;
      end
      check("cal_fail_nothing_moves", outputs() == frozen);
      check("cal_fail_loop_off", !bench.locked && !bench.inj_en && !bench.pump_en);
      bench.read_register(Status, value);
      check("cal_fail_status", value[2] && !value[0]);
      $display("cal_fail_flagged = %0d", bench.cal_fail);

    end else if (case_name == "standby") begin
      wait_lock(1'b1, int'(ColdLimitNs / 20.0), seen);
      check("standby_locks_first", seen);
      #1000;
      band_locked = bench.band;
      codes = {bench.band, bench.icp, bench.trim, bench.preset};
      bench.write_register(Ctrl, 8'h4b);
      repeat (5) @(posedge bench.clk50);
      check("standby_tails_off_switch_open", bench.standby && bench.iso && !bench.pump_en && !bench.inj_en);
      check("standby_codes_kept", {bench.band, bench.icp, bench.trim, bench.preset} == codes);
      #1000;
      bench.write_register(Ctrl, 8'h49);
      wait_lock(1'b1, 150, seen);
      check("standby_relock_in_3us", seen);
      check("standby_no_band_search", bench.band == band_locked);

    end else if (case_name == "ref_stop") begin
      if (!$value$plusargs("level=%d", level))
        $fatal(1, "tb_logic: ref_stop needs +level=0 or 1");
      stop = level ? "ref_stop_high" : "ref_stop_low";
      wait_lock(1'b1, int'(ColdLimitNs / 20.0), seen);
      check({stop, "_locks_first"}, seen);
      #1000;
      if (!$value$plusargs("drift_pct=%f", drift_pct))
        drift_pct = 0.0;
      band_stop   = bench.band;
      icp_stop    = bench.icp;
      preset_stop = bench.preset;
      codes     = {bench.band, bench.icp, bench.trim, bench.preset};

      // stop from the next rising edge on
      @(posedge bench.ref_in);
      #1;
      bench.reference.stop_level = level;
      bench.reference.stopped    = 1'b1;
      watch_stop = 1;
      #200;
      last_edge = bench.reference.last_rise;
      $display("%s_locked_fall_ns = %0.3f", stop, locked_stop - last_edge);
      $display("%s_vctrl_at_detect_v = %0.4f", stop, vctrl_stop);
      if (rail_stop > 0.0)
        $display("%s_vctrl_at_rail_ns = %0.3f", stop, rail_stop - last_edge);
      check({stop, "_locked_falls_in_60ns"}, locked_stop > last_edge && locked_stop - last_edge <= 60.0);
      check({stop, "_pump_and_injection_off_in_60ns"},
            pump_stop > last_edge && inj_stop > last_edge && pump_stop - last_edge <= 60.0
            && inj_stop - last_edge <= 60.0);
      check({stop, "_no_clk50_edge"}, last_clk50 < last_edge + 1.0);
      // Stopped low, every window still sets dn until the lone reset clears it,
      // about 0.5 ns a cycle, which takes vctrl to the clamp within the
      // detector's 50 ns. Stopped high, the reference is high at every window,
      // so the skip holds the detector and vctrl stays.
      if (!level)
        check({stop, "_vctrl_at_clamp_before_detect"}, vctrl_stop <= 0.001);

      #300;
      check({stop, "_codes_held"}, {bench.band, bench.icp, bench.trim, bench.preset} == codes);
      check({stop, "_loop_off"}, !bench.locked && !bench.pump_en && !bench.inj_en);

      // a drift of the ring while stopped, which the wake count must correct
      if (drift_pct != 0.0) begin
        stop = "ref_stop_drift";
        for (int point = 0; point < ring_points[band_stop]; point++)
          ring_period[band_stop][point] *= 1.0 + drift_pct / 100.0;
      end

      // return: one count at the stored preset, no band search
      short_counts = 0;
      long_counts  = 0;
      bench.reference.stopped = 1'b0;
      repeat (4) @(posedge bench.clk50);
      bench.read_register(Status, value);
      check({stop, "_status_reference_lost"}, value[5] && !value[0] && value[3]);
      wait_lock(1'b1, 250, seen);
      check({stop, "_relock_in_5us"}, seen);
      check({stop, "_band_and_icp_kept"}, bench.band == band_stop && bench.icp == icp_stop);
      check({stop, "_one_count_no_search"}, short_counts == 0 && long_counts == 1);
      bench.read_register(Status, value);
      check({stop, "_status_clear_after_lock"}, !value[5] && value[0] && value[1]);
      if (drift_pct != 0.0)
        check({stop, "_preset_raised"}, bench.preset > preset_stop);
      $display("%s_preset_codes = %0d", stop, int'(bench.preset) - int'(preset_stop));

    end else if (case_name == "nsel_lock") begin
      wait_lock(1'b1, int'(ColdLimitNs / 20.0), seen);
      check("nsel_lock_locks_first", seen);
      #1000;
      watch_nsel = 1;
      bench.write_register(Ctrl, 8'h45);
      repeat (3) @(posedge bench.clk50);
      $display("nsel_lock_pins_minus_locked_ns = %0.3f", nsel_change - locked_fall);
      check("nsel_lock_pins_changed", nsel_change > 0.0 && bench.nsel == 2'd1);
      check("nsel_lock_locked_fell", locked_fall > 0.0);
      check("nsel_lock_same_edge", nsel_change == locked_fall);
      wait_lock(1'b1, int'(ColdLimitNs / 20.0), seen);
      check("nsel_lock_relocks_at_14", seen && bench.nsel == 2'd1);

    end else if (case_name == "registers") begin
      wait_lock(1'b1, int'(ColdLimitNs / 20.0), seen);
      check("registers_locks_first", seen);
      bench.read_register(Ctrl, saved[0]);
      bench.read_register(Band, saved[1]);
      bench.read_register(Icp, saved[3]);
      check("registers_ctrl_reset_value", saved[0] == 8'h49);

      // good write leaves no flag
      bench.write_register(Trim, 8'h40);
      bench.read_register(Status, value);
      check("registers_good_write_not_flagged", !value[4]);

      foreach (bad_address[i]) begin
        frozen = outputs_but_trim();
        bench.write_register(bad_address[i], bad_data[i]);
        bench.read_register(Status, value);
        check($sformatf("registers_bad_%s_flagged", bad_name[i]), value[4]);
        bench.read_register(Ctrl, value);
        check($sformatf("registers_bad_%s_ignored_ctrl", bad_name[i]), value == saved[0]);
        bench.read_register(Band, value);
        check($sformatf("registers_bad_%s_ignored_band", bad_name[i]), value == saved[1]);
        check($sformatf("registers_bad_%s_ignored_trim", bad_name[i]),
              bench.logic_top.registers.trim_setting == 7'h40);
        bench.read_register(Icp, value);
        check($sformatf("registers_bad_%s_ignored_icp", bad_name[i]), value == saved[3]);
        check($sformatf("registers_bad_%s_outputs_kept", bad_name[i]), outputs_but_trim() == frozen);
        bench.write_register(Status, 8'h10);
        bench.read_register(Status, value);
        check($sformatf("registers_bad_%s_flag_cleared", bad_name[i]), !value[4]);
      end

    end else begin
      $fatal(1, "tb_logic: unknown case %s", case_name);
    end

    check($sformatf("%s_model_assertions", case_name), bench.model.checks.violations == 0);
    $display("case %s failures = %0d", case_name, failures);
    $display("case %s done", case_name);
    $finish(0);
  end

endmodule
