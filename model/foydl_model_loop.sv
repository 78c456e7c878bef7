// The model with fixed codes and no logic, for the phase-step benches

`timescale 1ns / 1fs

module foydl_model_loop;

  import foydl_model_pkg::*;

  localparam int MaxCycles = 4096;

  logic       ref_in;
  logic       rst_n;
  logic       ref_ok;
  logic       clk_out;
  logic       clk50;
  logic       early;
  logic       skipped;
  logic       fcount_clk;
  logic [3:0] band;
  logic [1:0] nsel;
  logic [2:0] icp;
  logic [6:0] trim;
  logic       inj_en;
  logic       capture;
  logic       load;
  logic       pump_en;

  // error of each injection, ring's own N-th edge minus the reference edge
  real  error_s [MaxCycles];
  int   errors;
  event recorded;

  initial begin
    rst_n   = 1'b0;
    band    = 4'd4;
    nsel    = 2'd2;
    icp     = 3'd3;
    trim    = 7'd64;
    inj_en  = 1'b0;
    capture = 1'b0;
    load    = 1'b1;
    pump_en = 1'b0;
    errors  = 0;
  end

  foydl_model_reference reference (.ref_in(ref_in));

  // With no lock detector here, the model's checks run from pump start.
  foydl_model model (
    .*,
    .preset   (6'd32),
    .preset_en(1'b0),
    .iso      (1'b0),
    .standby  (1'b0),
    .locked   (pump_en)
  );

  // The nearest reference edge is taken from the reference's own schedule,
  // because after a skip it may still be to come when the window closes.
  always @(model.select.injections) begin
    real ring;
    real cycle;
    ring  = model.select.ring_time - reference.StartNs - reference.phase_ns;
    cycle = $floor(ring / reference.PeriodNs + 0.5);
    if (errors < MaxCycles) begin
      error_s[errors] = (ring - cycle * reference.PeriodNs) * 1.0e-9;
      errors++;
    end
    -> recorded;
  end

  // vctrl range once the pump runs
  real vctrl_min = 10.0;
  real vctrl_max = -10.0;

  always @(model.vctrl)
    if (pump_en) begin
      if (model.vctrl < vctrl_min)
        vctrl_min = model.vctrl;
      if (model.vctrl > vctrl_max)
        vctrl_max = model.vctrl;
    end

  // ratio and codes from +n, +band, +icp and +trim
  task automatic read_codes();
    int n;
    int value;
    if (!$value$plusargs("n=%d", n))
      n = 16;
    nsel = n == 12 ? 2'd0 : n == 14 ? 2'd1 : 2'd2;
    if ($value$plusargs("band=%d", value))
      band = 4'(value);
    if ($value$plusargs("icp=%d", value))
      icp = 3'(value);
    if ($value$plusargs("trim=%d", value))
      trim = 7'(value);
  endtask

  function automatic int modulus();
    return nsel == 2'd0 ? 12 : nsel == 2'd1 ? 14 : 16;
  endfunction

  // vctrl at which the loop rests with these codes
  // The balance moves with vctrl, so a few passes settle both.
  function automatic real lock_vctrl();
    real vctrl;
    vctrl = vctrl_for_period(band, 5.0e-9 / modulus());
    repeat (4)
      vctrl = vctrl_for_period(band, (5.0e-9 + balance_at(vctrl, icp, trim)) / modulus());
    return vctrl;
  endfunction

  // The same capture as the logic's: the counter held clear, one clk50 cycle of
  // capture, then the counter released with the pump on.
  task automatic start(input real vctrl);
    rst_n = 1'b1;
    model.filter.set_vctrl(vctrl);
    repeat (4) @(posedge clk50);
    load = 1'b1;
    @(posedge clk50);
    inj_en  = 1'b1;
    capture = 1'b1;
    @(posedge clk50);
    load    = 1'b0;
    capture = 1'b0;
    pump_en = 1'b1;
    errors  = 0;
  endtask

  task automatic wait_injections(input int count);
    int target;
    target = errors + count;
    while (errors < target)
      @(recorded);
  endtask

endmodule
