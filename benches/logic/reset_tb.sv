// =============================================================================
// reset_tb.sv    Outputs of sspll_ctrl known under reset
// =============================================================================
module reset_tb;
  timeunit 1ns;
  timeprecision 1ps;

  logic        ref_clk, rst_n, div8_clk, upz, dnz, vhi, vlo, reg_we;
  logic [2:0]  reg_addr;
  logic [7:0]  reg_wdata;

  logic [7:0]  reg_rdata;
  logic        bias_en, pre_en, pre_mid, pre_lo, pre_hi, cnt_en;
  logic [14:0] band_t;
  logic        band_slow, sspd_en, fll_en, div_rstb;
  logic [5:0]  trim;
  logic [3:0]  div_p;
  logic        lock, lock_lost, cal_fail;

  sspll_ctrl dut (.*);

  logic [45:0] outputs;
  logic [45:0] unknown = '0;
  int          seed    = 20;
  int          checks  = 0;

  assign outputs = {reg_rdata, cal_fail, lock_lost, lock, div_rstb, div_p, trim,
                    fll_en, sspd_en, band_slow, band_t, cnt_en, pre_hi, pre_lo,
                    pre_mid, pre_en, bias_en};

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------
  task automatic check();
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i])) unknown[i] = 1'b1;
    checks++;
  endtask

  task automatic inputs_unknown();
    {div8_clk, upz, dnz, vhi, vlo, reg_we} = 'x;
    reg_addr  = 'x;
    reg_wdata = 'x;
  endtask

  task automatic inputs_random();
    {div8_clk, upz, dnz, vhi, vlo, reg_we} = 6'($random(seed));
    reg_addr  = 3'($random(seed));
    reg_wdata = 8'($random(seed));
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  initial begin
    // power-up with every input unknown
    ref_clk = 1'bx;
    rst_n   = 1'bx;
    inputs_unknown();
    #3 rst_n = 1'b0;
    #1 check();

    // clock running, inputs still unknown
    repeat (8) begin
      #10 ref_clk = 1'b1; #1 check();
      #9  ref_clk = 1'b0; #1 check();
    end

    // inputs at arbitrary levels, changing between and at edges
    repeat (64) begin
      inputs_random(); #5 check();
      #5 ref_clk = 1'b1; inputs_random(); #1 check();
      #9 ref_clk = 1'b0; #1 check();
    end

    // release between edges, then run with arbitrary inputs
    #3 rst_n = 1'b1;
    repeat (1000) begin
      inputs_random(); #4 check();
      #6 ref_clk = 1'b1; #1 check();
      #9 ref_clk = 1'b0; #1 check();
    end

    // assert again between edges with the inputs unknown
    #4 inputs_unknown();
    #1 rst_n = 1'b0;
    #1 check();
    repeat (4) begin
      #10 ref_clk = 1'b1; #1 check();
      #9  ref_clk = 1'b0; #1 check();
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    for (int i = 0; i < $bits(outputs); i++)
      if (unknown[i]) $display("unknown output bit %0d", i);
    $display("reset test done");
    $finish;
  end

endmodule
