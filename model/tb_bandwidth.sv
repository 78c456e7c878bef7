// Errors after a reference phase step, started in lock, for the loop's gain and bandwidth

`timescale 1ns / 1fs

module tb_bandwidth;

  foydl_model_loop bench ();

  localparam int  SettleCycles = 20;
  localparam int  StepCycles   = 30;
  localparam real StepNs       = 0.020;

  real rest;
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

    // The delay line's memory makes the answer a sum of two modes, so the gain
    // and the bandwidth are fitted from these errors by the bench.
    $display("error_rest_ps = %0.4f", 1.0e12 * rest);
    $display("skipped_injections = %0d", bench.model.checks.untaken);
    $display("model_violations = %0d", bench.model.checks.violations);
    $finish(0);
  end

endmodule
