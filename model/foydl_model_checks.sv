// Assertions on the model while the logic reports lock

`timescale 1ns / 1fs

module foydl_model_checks #(
  parameter real VctrlLow      = 0.40,
  parameter real VctrlHigh     = 0.75,
  parameter real MinMarginNs   = 0.010,
  parameter int  ReportLimit   = 5,
  parameter real ReferenceGapNs = 6.0
) (
  input logic       locked,
  input logic       ref_in,
  input logic       fb,
  input logic       skipped,
  input logic [1:0] nsel,
  input real        vctrl,
  input real        period,
  input real        open_time,
  input real        close_time,
  input real        ref_time,
  input logic       taken,
  input int         injections
);

  int  violations = 0;
  int  vctrl_violations = 0;
  int  margin_violations = 0;
  int  count_violations = 0;
  int  untaken = 0;
  int  edges = 0;
  int  modulus;
  logic guarded;
  logic skip_since_lock = 1'b0;
  logic stop_since_lock = 1'b0;
  real  last_reference = 0.0;
  logic cycle_guarded = 1'b0;
  real worst_margin_before = 1.0e9;
  real worst_margin_after  = 1.0e9;

  assign modulus = nsel == 2'd0 ? 12 : nsel == 2'd1 ? 14 : 16;

  // A skip is the logic's to report; the guard waits until lock is declared again.
  always @(posedge skipped)
    skip_since_lock = 1'b1;
  always @(posedge locked) begin
    skip_since_lock = 1'b0;
    stop_since_lock = 1'b0;
  end

  // A reference that stops is ref_det's to report, about 50 ns later, and the
  // logic bench times that report; the guard waits until lock is declared again.
  always @(posedge ref_in)
    last_reference = $realtime;
  always begin
    #1;
    if ($realtime - last_reference > ReferenceGapNs)
      stop_since_lock = 1'b1;
  end

  assign guarded = locked && !skip_since_lock && !stop_since_lock;

  task automatic report(input string message);
    violations++;
    if (violations <= ReportLimit)
      $display("assertion %s at %0.3f ns", message, $realtime);
  endtask

  always @(vctrl)
    if (guarded && (vctrl < VctrlLow || vctrl > VctrlHigh)) begin
      vctrl_violations++;
      report($sformatf("vctrl_window %0.4f V", vctrl));
    end

  // An untaken injection is a skip, which the lock detector must answer.
  always @(injections) begin
    if (!taken) begin
      untaken++;
    end else if (guarded) begin
      if (ref_time - open_time < worst_margin_before)
        worst_margin_before = ref_time - open_time;
      if (close_time - ref_time < worst_margin_after)
        worst_margin_after = close_time - ref_time;
      if (ref_time - open_time < MinMarginNs || close_time - ref_time < MinMarginNs) begin
        margin_violations++;
        report($sformatf("select_window margins %0.1f ps before, %0.1f ps after",
                         1.0e3 * (ref_time - open_time), 1.0e3 * (close_time - ref_time)));
      end
    end
  end

  // Edges are counted between points half a ring period after each falling
  // reference edge. At these N the falling edge itself lands on a ring edge.
  always @(posedge fb)
    edges++;
  always @(negedge ref_in) begin
    #(0.5e9 * period);
    if (cycle_guarded && guarded && edges != modulus) begin
      count_violations++;
      report($sformatf("ring_edges %0d in a reference cycle, expected %0d", edges, modulus));
    end
    cycle_guarded = guarded;
    edges = 0;
  end

endmodule
