`timescale 1ns / 1fs

module reset_tb;

  logic ref_clk;
  logic rst_n;
  logic [3:0] level;
  logic level_req;
  logic cfg_we;
  logic [3:0] cfg_addr;
  logic [15:0] cfg_wdata;
  logic div_clk;
  logic inwin;

  logic [2:0] band;
  logic [2:0] p;
  logic [1:0] s;
  logic [2:0] icp;
  logic bias_en;
  logic reg_en;
  logic cp_en;
  logic preset;
  logic sel_cal;
  logic cal_side;
  logic locked;
  logic cal_error;
  logic cfg_error;
  logic [15:0] cfg_rdata;
  logic ready;

  pll_ctrl dut (.*);

  localparam logic [36:0] RESET_OUTPUTS = {3'd0, 3'd3, 2'd1, 3'd0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0,
                                           1'b0, 1'b0, 1'b0, 16'd0, 1'b0};

  wire [36:0] outputs = {band, p, s, icp, bias_en, reg_en, cp_en, preset, sel_cal, cal_side,
                         locked, cal_error, cfg_error, cfg_rdata, ready};

  // every input known from time zero
  initial begin
    ref_clk = 1'b0;
    level = 4'd5;
    level_req = 1'b0;
    cfg_we = 1'b0;
    cfg_addr = 4'd0;
    cfg_wdata = 16'd0;
    div_clk = 1'b0;
    inwin = 1'b0;
    rst_n = 1'b0;
  end

  always #2 ref_clk = !ref_clk;

  // ring and divider: K of 3.4 per volt and bands 1.16 apart from 2.2 GHz, exactly at f_ref once closed
  real f_ring;
  real pulse_ns;
  real period_ns;

  always begin
    if (!(bias_en === 1'b1 && reg_en === 1'b1)) begin
      div_clk = 1'b0;
      @(posedge ref_clk);
    end else if (preset === 1'b0 && cp_en === 1'b1) begin
      @(posedge ref_clk);
      #0.001 div_clk = 1'b1;
      #0.6 div_clk = 1'b0;
    end else begin
      f_ring = 2.2 * (1.16 ** $itor(band))
               * (sel_cal === 1'b1 ? (cal_side === 1'b1 ? 0.8437 : 1.1853) : 1.0);
      pulse_ns = 3.0 / f_ring;
      period_ns = $itor(3 * p + s) / f_ring;
      div_clk = 1'b1;
      #(pulse_ns) div_clk = 1'b0;
      #(period_ns - pulse_ns);
    end
  end

  // the closed loop puts div_clk 1 ps after ref_clk, well inside the PFD's window
  always @(posedge ref_clk) #0.7 inwin = preset === 1'b0 && cp_en === 1'b1;

  // unknown outputs, sampled mid-cycle and just after each reset edge
  logic [36:0] ever_unknown = '0;
  integer wrong_values = 0;
  logic watching = 1'b0;

  task automatic sample;
    for (int i = 0; i < 37; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) ever_unknown[i] = 1'b1;
  endtask

  always @(negedge ref_clk) if (watching) sample();

  task automatic assert_reset(input string where);
    rst_n = 1'b0;
    #0.1;
    sample();
    if (outputs !== RESET_OUTPUTS) begin
      wrong_values = wrong_values + 1;
      $display("reset %s: outputs %b, reset values %b", where, outputs, RESET_OUTPUTS);
    end else begin
      $display("reset %s: outputs at their reset values", where);
    end
    #40 rst_n = 1'b1;
  endtask

  integer resets = 0;

  `define WAIT_FOR(condition, limit_ns, what) \
    fork \
      wait (condition); \
      begin \
        #(limit_ns); \
        $display("reset test: %s not seen within %0d ns", what, limit_ns); \
        $finish; \
      end \
    join_any \
    disable fork;

  initial begin
    #1 watching = 1'b1;
    sample();
    #40 rst_n = 1'b1;
    resets = 1;

    #300;
    assert_reset("during the start-up wait");
    resets++;

    `WAIT_FOR(sel_cal === 1'b1, 20000, "the band search")
    #2000;
    assert_reset("in the middle of a band count");
    resets++;

    // each band's arithmetic starts when its count at vcal below ends
    `WAIT_FOR(sel_cal === 1'b1, 20000, "the band search")
    `WAIT_FOR(cal_side === 1'b1, 10000, "the count below vmid")
    `WAIT_FOR(sel_cal === 1'b0, 10000, "the search arithmetic")
    #1000;
    assert_reset("during the search arithmetic");
    resets++;

    `WAIT_FOR(locked === 1'b1, 250000, "lock")
    level = 4'd10;
    #1 level_req = 1'b1;
    `WAIT_FOR(preset === 1'b1, 1000, "the switch-over preset")
    #2;
    assert_reset("in the middle of a switch-over");
    resets++;

    `WAIT_FOR(ready === 1'b1, 250000, "ready after reset")
    level_req = 1'b0;
    `WAIT_FOR(locked === 1'b1, 5000, "lock after the switch-over")

    // a refused write and a read of level 5, so that cfg_error and cfg_rdata are set when reset comes
    @(negedge ref_clk);
    cfg_addr = 4'd5;
    cfg_we = 1'b1;
    @(negedge ref_clk);
    cfg_we = 1'b0;
    #500;
    if (cfg_error !== 1'b1 || cfg_rdata === 16'd0)
      $display("reset test: cfg_error %b and cfg_rdata %h before reset", cfg_error, cfg_rdata);
    assert_reset("while locked");
    resets++;

    // the outputs stay known into the first band's arithmetic
    `WAIT_FOR(sel_cal === 1'b1, 20000, "the band search after the last reset")
    `WAIT_FOR(cal_side === 1'b1, 10000, "the count below vmid after the last reset")
    `WAIT_FOR(sel_cal === 1'b0, 10000, "the search arithmetic after the last reset")
    #1000;
    sample();
    $display("reset test: %0d outputs wrong at reset", wrong_values);
    $display("reset test: unknown output bits %b", ever_unknown);
    $display("reset_unknown_outputs = %0d", $countones(ever_unknown));
    $display("reset test finished after %0d resets", resets);
    $finish;
  end

endmodule
