// Reset test: every input known, reset held, then released; outputs must all be known

`timescale 1ns / 1ps

module tb_reset;

  localparam int SettleCycles = 5;

  logic       clk50 = 1'b0;
  logic       fcount_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       early = 1'b0;
  logic       skipped = 1'b0;
  logic       ref_ok = 1'b1;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_write = 1'b0;

  logic [7:0] reg_rdata;
  logic       locked;
  logic       cal_fail;
  logic [3:0] band;
  logic [1:0] nsel;
  logic [2:0] icp;
  logic [6:0] trim;
  logic [5:0] preset;
  logic       preset_en;
  logic       iso;
  logic       inj_en;
  logic       capture;
  logic       load;
  logic       pump_en;
  logic       standby;

  always #10 clk50 = !clk50;
  always #2.5 fcount_clk = !fcount_clk;

  foydl_logic dut (.*);

  function automatic int unknown(input logic [7:0] value);
    return $isunknown(value) ? 1 : 0;
  endfunction

  initial begin
    int count;
    #100;
    rst_n = 1'b1;
    repeat (SettleCycles) @(posedge clk50);
    #1;
    count = unknown(reg_rdata) + unknown(locked) + unknown(cal_fail) + unknown(band) + unknown(nsel)
          + unknown(icp) + unknown(trim) + unknown(preset) + unknown(preset_en) + unknown(iso)
          + unknown(inj_en) + unknown(capture) + unknown(load) + unknown(pump_en) + unknown(standby);
    $display("reset_outputs = 15");
    $display("reset_unknown_outputs = %0d", count);
    $finish(0);
  end

endmodule
