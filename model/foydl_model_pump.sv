// Charge pump: the net charge of each detector event, handed to the filter

`timescale 1ns / 1fs

module foydl_model_pump #(
  parameter real HoldNs  = 6.0,
  parameter real SliceNs = 1.0
) (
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
  real handed;
  real handed_until;
  real one_sided_from;

  initial begin
    charge = 0.0;
    strobe = 1'b0;
    up_set = 1'b0;
    dn_set = 1'b0;
    handed = 0.0;
  end

  always @(posedge up) begin
    up_time = $realtime * 1.0e-9;
    up_set  = 1'b1;
    if (!dn_set) begin
      one_sided_from = up_time;
      handed_until   = up_time;
    end
  end

  always @(posedge dn) begin
    dn_time = $realtime * 1.0e-9;
    dn_set  = 1'b1;
    if (!up_set) begin
      one_sided_from = dn_time;
      handed_until   = dn_time;
    end
  end

  // A one-sided event that outlasts a reference cycle, as when the reference
  // stops with dn set, is handed to the filter a slice at a time, so vctrl
  // runs to its clamp while the event lasts. Shorter events, skips included,
  // are handed over whole at their end.
  always begin
    #(SliceNs);
    if ((up && !dn_set) || (dn && !up_set)) begin
      if ($realtime * 1.0e-9 - one_sided_from >= HoldNs * 1.0e-9
          && $realtime * 1.0e-9 - handed_until >= SliceNs * 1.0e-9) begin
        charge       = (up ? 1.0 : -1.0) * icp_a[icp] * ($realtime * 1.0e-9 - handed_until);
        handed       = handed + charge;
        handed_until = $realtime * 1.0e-9;
        strobe       = !strobe;
      end
    end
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
      charge = charge - handed;
      handed = 0.0;
      up_set = 1'b0;
      dn_set = 1'b0;
      strobe = !strobe;
    end
  end

endmodule
