// Real-number model of the foydl analog top, seen from the logic's nets

`timescale 1ns / 1fs

module foydl_model (
  input  logic       ref_in,
  input  logic       rst_n,
  output logic       ref_ok,
  output logic       clk_out,
  output logic       clk50,
  output logic       early,
  output logic       skipped,
  output logic       fcount_clk,
  input  logic [3:0] band,
  input  logic [1:0] nsel,
  input  logic [2:0] icp,
  input  logic [6:0] trim,
  input  logic [5:0] preset,
  input  logic       preset_en,
  input  logic       iso,
  input  logic       inj_en,
  input  logic       capture,
  input  logic       load,
  input  logic       pump_en,
  input  logic       standby,
  // gates the assertions only
  input  logic       locked
);

  import foydl_model_pkg::*;

  logic mux_out;
  logic fb;
  logic tc;
  logic sel;
  logic up;
  logic dn;
  logic strobe;
  real  vctrl;
  real  period;
  real  charge;
  string params_file;

  initial begin
    if (!$value$plusargs("params=%s", params_file))
      $fatal(1, "model: no +params=FILE given");
    read_parameters(params_file);
  end

  foydl_model_div4 div4 (
    .ref_in(ref_in),
    .rst_n (rst_n),
    .clk50 (clk50)
  );

  foydl_model_ref_det ref_det (
    .ref_in(ref_in),
    .ref_ok(ref_ok)
  );

  foydl_model_mux mux (
    .a  (ref_in),
    .b  (fb),
    .sel(sel),
    .out(mux_out)
  );

  foydl_model_ring ring (
    .mux_out (mux_out),
    .injected(sel),
    .band    (band),
    .vctrl   (vctrl),
    .standby (standby),
    .fb      (fb),
    .period  (period)
  );

  foydl_model_counter counter (
    .clk (fb),
    .nsel(nsel),
    .load(load),
    .tc  (tc)
  );

  foydl_model_select select (
    .tc        (tc),
    .fb        (fb),
    .ref_in    (ref_in),
    .inj_en    (inj_en),
    .capture   (capture),
    .period    (period),
    .sel       (sel),
    .skipped   (skipped),
    .open_time (),
    .close_time(),
    .ref_time  (),
    .ring_time (),
    .taken     (),
    .injections()
  );

  foydl_model_pfd pfd (
    .ref_in(ref_in),
    .fb    (fb),
    .sel   (sel),
    .en    (pump_en),
    .skip  (skipped),
    .up    (up),
    .dn    (dn)
  );

  foydl_model_pump pump (
    .up    (up),
    .dn    (dn),
    .icp   (icp),
    .trim  (trim),
    .vctrl (vctrl),
    .charge(charge),
    .strobe(strobe)
  );

  foydl_model_filter filter (
    .charge   (charge),
    .strobe   (strobe),
    .preset   (preset),
    .preset_en(preset_en),
    .iso      (iso),
    .vctrl    (vctrl)
  );

  foydl_model_sampler sampler (
    .ref_in(ref_in),
    .fb    (fb),
    .early (early)
  );

  foydl_model_translator translator (
    .tc        (tc),
    .fcount_clk(fcount_clk)
  );

  foydl_model_checks checks (
    .locked    (locked),
    .ref_in    (ref_in),
    .fb        (fb),
    .skipped   (skipped),
    .nsel      (nsel),
    .vctrl     (vctrl),
    .period    (period),
    .open_time (select.open_time),
    .close_time(select.close_time),
    .ref_time  (select.ref_time),
    .taken     (select.taken),
    .injections(select.injections)
  );

  assign clk_out = fb;

endmodule
