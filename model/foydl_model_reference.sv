// 200 MHz reference for the model benches, with phase steps, a one-off late edge and stops

`timescale 1ns / 1fs

module foydl_model_reference #(
  parameter real PeriodNs = 5.0,
  parameter real StartNs  = 2.0
) (
  output logic ref_in
);

  real phase_ns;
  real late_once_ns;
  real last_rise;
  int  cycle;
  bit  stopped;
  bit  stop_level;

  initial begin
    ref_in       = 1'b0;
    phase_ns     = 0.0;
    late_once_ns = 0.0;
    cycle        = 0;
    last_rise    = 0.0;
    stopped      = 1'b0;
    stop_level   = 1'b0;
    #(StartNs);
    forever begin
      real rise;
      rise = StartNs + PeriodNs * cycle + phase_ns + late_once_ns;
      late_once_ns = 0.0;
      if (rise > $realtime)
        #(rise - $realtime);

      // A stop holds the level it was given from the next rising edge on; the
      // cycle count runs on, so the reference resumes in its old phase.
      if (stopped) begin
        if (stop_level && !ref_in)
          last_rise = $realtime;
        ref_in = stop_level;
        #(PeriodNs);
        cycle++;
        continue;
      end

      ref_in    = 1'b1;
      last_rise = $realtime;
      #(StartNs + PeriodNs * (cycle + 0.5) + phase_ns - $realtime);
      ref_in = 1'b0;
      cycle++;
    end
  end

endmodule
