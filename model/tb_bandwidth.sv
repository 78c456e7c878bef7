// Loop gain and bandwidth from a reference phase step, started in lock

`timescale 1ns / 1fs

module tb_bandwidth;

  foydl_model_loop bench ();

  localparam int  SettleCycles = 20;
  localparam int  StepCycles   = 30;
  localparam int  FitCycles    = 15;
  localparam real StepNs       = 0.020;
  localparam real ReferenceHz  = 200.0e6;

  real rest;
  real numerator;
  real denominator;
  real gain;
  int  first;

  initial begin
    bench.read_codes();

    wait (foydl_model_pkg::loaded);
    bench.start(bench.lock_vctrl());
    bench.wait_injections(SettleCycles);

    // error before the step
    rest = 0.0;
    for (int k = SettleCycles - 5; k < SettleCycles; k++)
      rest += bench.error_s[k] / 5.0;

    bench.reference.phase_ns = StepNs;
    first = bench.errors;
    bench.wait_injections(StepCycles);

    for (int k = 0; k < StepCycles; k++)
      $display("error_ps %0d %0.4f", k, 1.0e12 * bench.error_s[first + k]);

    // The step cycle is a jump of the reference, and the charge of each event
    // reaches the ring a few ring cycles late, which bends the first cycle after
    // it. The decay is therefore fitted from the second cycle after the step.
    numerator   = 0.0;
    denominator = 0.0;
    for (int k = first + 2; k < first + FitCycles; k++) begin
      numerator   += (bench.error_s[k + 1] - rest) * (bench.error_s[k] - rest);
      denominator += (bench.error_s[k] - rest) * (bench.error_s[k] - rest);
    end
    if (denominator <= 0.0)
      $fatal(1, "tb_bandwidth: no decay after the step");
    gain = 1.0 - numerator / denominator;

    $display("error_rest_ps = %0.4f", 1.0e12 * rest);
    $display("loop_gain_g = %0.5f", gain);
    if (gain <= 0.0 || gain >= 1.0)
      $display("bandwidth_mhz = nan");
    else
      $display("bandwidth_mhz = %0.4f", -$ln(1.0 - gain) * ReferenceHz / (2.0 * 3.14159265358979) / 1.0e6);
    $display("skipped_injections = %0d", bench.model.checks.untaken);
    $display("model_violations = %0d", bench.model.checks.violations);
    $finish(0);
  end

endmodule
