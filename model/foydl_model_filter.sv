// Filter capacitor with leakage, the preset DAC and the isolation switch

`timescale 1ns / 1fs

module foydl_model_filter (
  input  real        charge,
  input  logic       strobe,
  input  logic [5:0] preset,
  input  logic       preset_en,
  input  logic       iso,
  output real        vctrl
);

  import foydl_model_pkg::*;

  localparam real LeakStepNs = 1.0;
  localparam real VddVolts   = 1.2;

  initial vctrl = 0.575;

  function automatic real dac(input logic [5:0] code);
    return preset_lo_v + (preset_hi_v - preset_lo_v) * real'(code) / 63.0;
  endfunction

  task automatic set_vctrl(input real value);
    vctrl = value;
  endtask

  // the pump cannot drive vctrl beyond its rails
  always @(strobe)
    if (!iso && !preset_en) begin
      vctrl = vctrl + charge / cap_f;
      if (vctrl > VddVolts)
        vctrl = VddVolts;
      if (vctrl < 0.0)
        vctrl = 0.0;
    end

  // the DAC switch sits on the vctrl side of the isolation switch
  always @(preset or preset_en)
    if (loaded && preset_en)
      vctrl = dac(preset);

  // leakage toward vss
  always begin
    #(LeakStepNs);
    if (loaded && !preset_en && vctrl > 0.0)
      vctrl = vctrl - leak_a * LeakStepNs * 1.0e-9 / cap_f;
  end

endmodule
