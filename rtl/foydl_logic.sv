// foydl control logic: sequencer, frequency counter and registers, clocked by clk50.
// early, skipped and fcount_clk arrive asynchronously and are synchronised here.

module foydl_logic (
  input  logic       clk50,
  input  logic       rst_n,
  input  logic       early,
  input  logic       skipped,
  input  logic       fcount_clk,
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
    .count_start    (count_start),
    .count_long     (count_long),
    .count_done     (count_done),
    .count_value    (count_value),
    .band           (band),
    .icp_auto       (icp_auto),
    .trim           (trim_auto),
    .preset         (preset),
    .preset_en      (preset_en),
    .iso            (iso),
    .inj_en         (inj_en),
    .capture        (capture),
    .load           (load),
    .pump_en        (pump_en),
    .standby        (standby),
    .locked         (locked),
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
    .nsel        (nsel),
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
    .band        (band),
    .trim        (trim),
    .icp         (icp),
    .fcount      (count_value)
  );

  // Manual codes reach the pins through these muxes, one clk50 cycle after the write.
  assign icp  = manual_icp ? icp_setting : icp_auto;
  assign trim = manual_trim ? trim_setting : trim_auto;

endmodule
