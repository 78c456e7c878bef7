// foydl control logic: sequencer, frequency counter and registers, clocked by clk50.
// early, skipped and fcount_clk arrive asynchronously and are synchronised here.
// ref_ok comes from the reference detector, which works while clk50 is stopped.

module foydl_logic (
  input  logic       clk50,
  input  logic       rst_n,
  input  logic       early,
  input  logic       skipped,
  input  logic       fcount_clk,
  input  logic       ref_ok,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,
  output logic       locked,
  output logic       cal_fail,
  output logic [3:0] band,
  output logic [1:0] nsel,
  output logic [2:0] icp,
  output logic [6:0] trim,
  output logic [5:0] preset,
  output logic       preset_en,
  output logic       iso,
  output logic       inj_en,
  output logic       capture,
  output logic       load,
  output logic       pump_en,
  output logic       standby
);

  logic       rst_sync_n;
  logic       early_sync;
  logic       skip_seen;

  logic       reference_lost;
  logic       reference_lost_sync;
  logic       reference_clear;
  logic       locked_loop;
  logic       inj_en_loop;
  logic       pump_en_loop;
  logic [1:0] nsel_setting;

  logic       enable;
  logic       standby_request;
  logic       manual_band;
  logic       manual_trim;
  logic       trim_enable;
  logic [3:0] band_setting;
  logic [6:0] trim_setting;
  logic       manual_icp;
  logic [2:0] icp_setting;
  logic       restart;

  logic       count_start;
  logic       count_long;
  logic       count_done;
  logic       count_idle;
  logic [8:0] count_value;

  logic [2:0] icp_auto;
  logic [6:0] trim_auto;
  logic       lock_lost;
  logic       busy;

  // synchronisers
  foydl_reset_sync reset_sync (
    .clk       (clk50),
    .rst_n     (rst_n),
    .rst_sync_n(rst_sync_n)
  );

  foydl_sync early_sync_flops (
    .clk  (clk50),
    .rst_n(rst_sync_n),
    .in   (early),
    .out  (early_sync)
  );

  // A stopped reference stops clk50 too, so ref_det sets this flag
  // asynchronously and it turns the pump and injection off and clears locked
  // at once. The sequencer clears it after it has turned the loop off itself.
  // Its reset is synchronous, because the flop takes one asynchronous load,
  // and ref_det holds ref_ok low from power-up to the first reference edge.
  // ref_ok rises within a nanosecond of the first clk50 edge after a return,
  // so a clear on that edge may resolve either way. That is safe, because the
  // sequencer clears the flag only while its own locked, pump_en and inj_en
  // are low, and it sees the flag through two flops.
  always_ff @(posedge clk50 or negedge ref_ok) begin
    if (!ref_ok)
      reference_lost <= 1'b1;
    else if (!rst_sync_n || reference_clear)
      reference_lost <= 1'b0;
  end

  foydl_sync reference_sync (
    .clk  (clk50),
    .rst_n(rst_sync_n),
    .in   (reference_lost),
    .out  (reference_lost_sync)
  );

  assign locked  = locked_loop && !reference_lost;
  assign inj_en  = inj_en_loop && !reference_lost;
  assign pump_en = pump_en_loop && !reference_lost;

  foydl_pulse_catch skip_catch (
    .clk  (clk50),
    .rst_n(rst_sync_n),
    .pulse(skipped),
    .seen (skip_seen)
  );

  // frequency counts on the terminal count
  foydl_frequency_counter frequency_counter (
    .clk        (clk50),
    .rst_n      (rst_sync_n),
    .fcount_clk (fcount_clk),
    .start      (count_start),
    .long_window(count_long),
    .done       (count_done),
    .idle       (count_idle),
    .value      (count_value)
  );

  foydl_sequencer sequencer (
    .clk            (clk50),
    .rst_n          (rst_sync_n),
    .enable         (enable),
    .standby_request(standby_request),
    .manual_band    (manual_band),
    .manual_trim    (manual_trim),
    .trim_enable    (trim_enable),
    .band_setting   (band_setting),
    .restart        (restart),
    .early          (early_sync),
    .skip           (skip_seen),
    .reference_lost (reference_lost_sync),
    .reference_clear(reference_clear),
    .count_start    (count_start),
    .count_long     (count_long),
    .count_done     (count_done),
    .count_idle     (count_idle),
    .count_value    (count_value),
    .band           (band),
    .icp_auto       (icp_auto),
    .trim           (trim_auto),
    .preset         (preset),
    .preset_en      (preset_en),
    .iso            (iso),
    .inj_en         (inj_en_loop),
    .capture        (capture),
    .load           (load),
    .pump_en        (pump_en_loop),
    .standby        (standby),
    .locked         (locked_loop),
    .lock_lost      (lock_lost),
    .cal_fail       (cal_fail),
    .busy           (busy)
  );

  foydl_registers registers (
    .clk         (clk50),
    .rst_n       (rst_sync_n),
    .address     (reg_addr),
    .write_data  (reg_wdata),
    .write       (reg_write),
    .read_data   (reg_rdata),
    .enable      (enable),
    .standby     (standby_request),
    .nsel        (nsel_setting),
    .manual_band (manual_band),
    .manual_trim (manual_trim),
    .trim_enable (trim_enable),
    .band_setting(band_setting),
    .trim_setting(trim_setting),
    .manual_icp  (manual_icp),
    .icp_setting (icp_setting),
    .restart     (restart),
    .locked      (locked),
    .lock_lost   (lock_lost),
    .cal_fail    (cal_fail),
    .busy        (busy),
    .reference_lost(reference_lost_sync),
    .band        (band),
    .trim        (trim),
    .icp         (icp),
    .fcount      (count_value)
  );

  // Manual codes reach the pins through these muxes, one clk50 cycle after the write.
  assign icp  = manual_icp ? icp_setting : icp_auto;
  assign trim = manual_trim ? trim_setting : trim_auto;

  // A new nsel restarts the sequence one cycle after the write, so the pins
  // wait for that edge, on which locked falls.
  always_ff @(posedge clk50 or negedge rst_sync_n) begin
    if (!rst_sync_n)
      nsel <= 2'd2;
    else
      nsel <= nsel_setting;
  end

endmodule
