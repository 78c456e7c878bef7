// Charge pump: the net charge of each detector event, handed to the filter

`timescale 1ns / 1fs

module foydl_model_pump (
  input  logic       up,
  input  logic       dn,
  input  logic [2:0] icp,
  input  logic [6:0] trim,
  input  real        vctrl,
  output real        charge,
  output logic       strobe
);

  import foydl_model_pkg::*;

  real up_time;
  real dn_time;
  logic up_set;
  logic dn_set;
  real balance;

  initial begin
    charge = 0.0;
    strobe = 1'b0;
    up_set = 1'b0;
    dn_set = 1'b0;
  end

  always @(posedge up) begin
    up_time = $realtime * 1.0e-9;
    up_set  = 1'b1;
  end

  always @(posedge dn) begin
    dn_time = $realtime * 1.0e-9;
    dn_set  = 1'b1;
  end

  // The trim current flows only while both switches are on, so it moves the
  // balance point of a full event and adds nothing to a one-sided one.
  always @(negedge up or negedge dn) begin
    if (!up && !dn && (up_set || dn_set)) begin
      balance = balance_at(vctrl, icp, trim);
      if (up_set && dn_set)
        charge = icp_a[icp] * ((dn_time - up_time) - balance);
      else if (up_set)
        charge = icp_a[icp] * ($realtime * 1.0e-9 - up_time);
      else
        charge = -icp_a[icp] * ($realtime * 1.0e-9 - dn_time);
      up_set = 1'b0;
      dn_set = 1'b0;
      strobe = !strobe;
    end
  end

endmodule
