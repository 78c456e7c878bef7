// Error of each reference cycle from a given vctrl, with a reference phase step

`timescale 1ns / 1fs

module tb_step;

  foydl_model_loop bench ();

  int  cycles;
  int  step_cycle;
  real vctrl;
  real step_ps;

  initial begin
    bench.read_codes();
    if (!$value$plusargs("vctrl_v=%f", vctrl))
      $fatal(1, "tb_step: +vctrl_v=V is needed");
    if (!$value$plusargs("step_ps=%f", step_ps))
      $fatal(1, "tb_step: +step_ps=S is needed");
    if (!$value$plusargs("cycles=%d", cycles) || cycles < 1)
      $fatal(1, "tb_step: +cycles=K is needed");
    if (!$value$plusargs("step_cycle=%d", step_cycle))
      step_cycle = 0;

    wait (foydl_model_pkg::loaded);
    bench.start(vctrl);

    // the step moves every reference edge after cycle step_cycle - 1
    bench.wait_injections(step_cycle);
    bench.reference.phase_ns = step_ps * 1.0e-3;
    bench.wait_injections(cycles - step_cycle);

    for (int k = 0; k < cycles; k++)
      $display("error_ps %0d %0.4f", k, 1.0e12 * bench.error_s[k]);
    $display("vctrl_end_v = %0.5f", bench.model.vctrl);
    $display("vctrl_min_v = %0.5f", bench.vctrl_min);
    $display("vctrl_max_v = %0.5f", bench.vctrl_max);
    $display("skipped_injections = %0d", bench.model.checks.untaken);
    $display("model_violations = %0d", bench.model.checks.violations);
    $finish(0);
  end

endmodule
