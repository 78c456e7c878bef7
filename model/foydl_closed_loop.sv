// The logic closed around the model, with a reference, register tasks and the model assertions

`timescale 1ns / 1fs

module foydl_closed_loop;

  logic       ref_in;
  logic       rst_n;
  logic       ref_ok;
  logic       clk_out;
  logic       clk50;
  logic       early;
  logic       skipped;
  logic       fcount_clk;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_write;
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

  initial begin
    rst_n     = 1'b0;
    reg_addr  = 4'd0;
    reg_wdata = 8'd0;
    reg_write = 1'b0;
  end

  foydl_model_reference reference (.ref_in(ref_in));

  foydl_model model (.*);

  foydl_logic logic_top (.*);

  // vctrl range from pump start to lock
  real acquire_vctrl_min = 10.0;
  real acquire_vctrl_max = -10.0;

  always @(model.vctrl)
    if (pump_en && !locked) begin
      if (model.vctrl < acquire_vctrl_min)
        acquire_vctrl_min = model.vctrl;
      if (model.vctrl > acquire_vctrl_max)
        acquire_vctrl_max = model.vctrl;
    end

  // register port, driven away from the clk50 edge
  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk50);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk50);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    @(negedge clk50);
    reg_addr = address;
    @(negedge clk50);
    data = reg_rdata;
  endtask

  // Releases reset and sets the ratio. The register block leaves reset two clk50
  // edges after rst_n, so the write waits for the third.
  real release_time;

  // A band of 0 to 15 is written with manual band set, so the sequence skips
  // the band search; a negative band leaves the search to the logic.
  task automatic release_reset(input int n, input int manual = -1);
    logic [1:0] ratio;
    ratio = n == 12 ? 2'd0 : n == 14 ? 2'd1 : 2'd2;
    #100;
    rst_n        = 1'b1;
    release_time = $realtime;
    repeat (3) @(posedge clk50);
    if (manual >= 0) begin
      write_register(4'd1, 8'(manual));
      write_register(4'd0, {1'b0, 1'b1, 1'b0, 1'b1, ratio, 1'b0, 1'b1});
    end else if (n != 16) begin
      write_register(4'd0, {1'b0, 1'b1, 1'b0, 1'b0, ratio, 1'b0, 1'b1});
    end
  endtask

  function automatic int modulus();
    return nsel == 2'd0 ? 12 : nsel == 2'd1 ? 14 : 16;
  endfunction

  // loop gain at the present band, vctrl and icp
  function automatic real loop_gain();
    real slope;
    slope = (foydl_model_pkg::period_at(band, model.vctrl - 0.01)
           - foydl_model_pkg::period_at(band, model.vctrl + 0.01)) / 0.02;
    return modulus() * slope * foydl_model_pkg::icp_a[icp] / foydl_model_pkg::cap_f;
  endfunction

  // Bandwidth of the slower of the loop's two modes, with the line's memory.
  // The ring's lag defers a share of each correction to the next cycle, which
  // acts against the memory.
  function automatic real loop_bandwidth_hz();
    real gain;
    real memory;
    real middle;
    real root;
    real slow;
    gain   = loop_gain();
    memory = foydl_model_pkg::alpha - foydl_model_pkg::deferred_share(5.0e-9) * gain;
    middle = 1.0 - gain - memory;
    root   = middle * middle + 4.0 * memory;
    slow   = root >= 0.0 ? (middle + $sqrt(root)) / 2.0 : $sqrt(-memory);
    return slow > 0.0 && slow < 1.0 ? -$ln(slow) * 200.0e6 / (2.0 * 3.14159265358979) : 0.0;
  endfunction

  // Moves vctrl so that the ring runs a given percentage off its target, as a
  // start that the preset did not reach.
  task automatic offset_start(input real percent);
    real target;
    target = 5.0e-9 / modulus();
    model.filter.set_vctrl(foydl_model_pkg::vctrl_for_period(band, target / (1.0 + percent / 100.0)));
  endtask

endmodule
