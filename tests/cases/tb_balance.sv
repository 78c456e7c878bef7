// Test input: the model's pump balance at a few vctrl points, codes and trims

`timescale 1ns / 1fs

module tb_balance;

  import foydl_model_pkg::*;

  string file_name;

  initial begin
    if (!$value$plusargs("params=%s", file_name))
      $fatal(1, "no +params=FILE given");
    read_parameters(file_name);
    $display("below_ps = %.4f", balance_at(0.30, 3'd3, 7'd64) * 1.0e12);
    $display("between_ps = %.4f", balance_at(0.475, 3'd3, 7'd64) * 1.0e12);
    $display("above_ps = %.4f", balance_at(0.80, 3'd3, 7'd64) * 1.0e12);
    $display("code7_ps = %.4f", balance_at(0.55, 3'd7, 7'd64) * 1.0e12);
    $display("trimmed_ps = %.4f", balance_at(0.55, 3'd3, 7'd74) * 1.0e12);
    $finish;
  end

endmodule
