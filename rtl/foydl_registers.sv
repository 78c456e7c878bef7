// Register block on the clk50 register port; a bad write is dropped whole and flagged

module foydl_registers (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] address,
  input  logic [7:0] write_data,
  input  logic       write,
  output logic [7:0] read_data,

  // control fields
  output logic       enable,
  output logic       standby,
  output logic [1:0] nsel,
  output logic       manual_band,
  output logic       manual_trim,
  output logic       trim_enable,
  output logic [3:0] band_setting,
  output logic [6:0] trim_setting,
  output logic       manual_icp,
  output logic [2:0] icp_setting,
  output logic       restart,

  // status from the sequencer
  input  logic       locked,
  input  logic       lock_lost,
  input  logic       cal_fail,
  input  logic       busy,
  input  logic       reference_lost,
  input  logic [3:0] band,
  input  logic [6:0] trim,
  input  logic [2:0] icp,
  input  logic [8:0] fcount
);

  localparam logic [3:0] AddressCtrl     = 4'd0;
  localparam logic [3:0] AddressBand     = 4'd1;
  localparam logic [3:0] AddressTrim     = 4'd2;
  localparam logic [3:0] AddressIcp      = 4'd3;
  localparam logic [3:0] AddressStatus   = 4'd4;
  localparam logic [3:0] AddressFcountLo = 4'd5;
  localparam logic [3:0] AddressFcountHi = 4'd6;

  logic loss_sticky;
  logic reference_seen;
  logic bad_write;
  logic write_ok;
  logic [7:0] ctrl;

  assign ctrl = {1'b0, trim_enable, manual_trim, manual_band, nsel, standby, enable};

  // write checks
  assign write_ok = address == AddressCtrl   ? !write_data[7] && write_data[3:2] != 2'd3
                  : address == AddressBand   ? write_data[7:4] == 4'd0
                  : address == AddressTrim   ? !write_data[7]
                  : address == AddressIcp    ? write_data[7:4] == 4'd0
                  : address == AddressStatus ? (write_data & 8'b1110_1101) == 8'd0
                  : 1'b0;

  // writable fields
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable       <= 1'b1;
      standby      <= 1'b0;
      nsel         <= 2'd2;
      manual_band  <= 1'b0;
      manual_trim  <= 1'b0;
      trim_enable  <= 1'b1;
      band_setting <= 4'd8;
      trim_setting <= 7'd64;
      manual_icp   <= 1'b0;
      icp_setting  <= 3'd3;
      restart      <= 1'b0;
      bad_write    <= 1'b0;
      loss_sticky  <= 1'b0;
      reference_seen <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (lock_lost)
        loss_sticky <= 1'b1;

      // reference lost, until the loop locks again
      if (reference_lost)
        reference_seen <= 1'b1;
      else if (locked)
        reference_seen <= 1'b0;

      if (write && !write_ok) begin
        bad_write <= 1'b1;
      end else if (write) begin
        case (address)
          AddressCtrl: begin
            enable      <= write_data[0];
            standby     <= write_data[1];
            nsel        <= write_data[3:2];
            manual_band <= write_data[4];
            manual_trim <= write_data[5];
            trim_enable <= write_data[6];
            restart     <= write_data[0] && (!enable || write_data[3:2] != nsel
                                             || write_data[4] != manual_band);
          end
          AddressBand: begin
            band_setting <= write_data[3:0];
            restart      <= manual_band && write_data[3:0] != band_setting;
          end
          AddressTrim: trim_setting <= write_data[6:0];
          AddressIcp: begin
            manual_icp  <= write_data[3];
            icp_setting <= write_data[2:0];
          end
          AddressStatus: begin
            if (write_data[1])
              loss_sticky <= 1'b0;
            if (write_data[4])
              bad_write <= 1'b0;
          end
          default: ;
        endcase
      end
    end
  end

  // registered read
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_data <= '0;
    end else begin
      case (address)
        AddressCtrl:     read_data <= ctrl;
        AddressBand:     read_data <= {4'd0, band};
        AddressTrim:     read_data <= {1'b0, trim};
        AddressIcp:      read_data <= {4'd0, manual_icp, icp};
        AddressStatus:   read_data <= {2'd0, reference_seen, bad_write, busy, cal_fail, loss_sticky, locked};
        AddressFcountLo: read_data <= fcount[7:0];
        AddressFcountHi: read_data <= {7'd0, fcount[8]};
        default:         read_data <= '0;
      endcase
    end
  end

endmodule
