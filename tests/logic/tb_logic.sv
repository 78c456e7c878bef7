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
