// =============================================================================
// trim_tb.sv    Trim rule of sspll_ctrl over N and count spans
// =============================================================================
module trim_tb;
  timeunit 1ns;
  timeprecision 1ps;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [4:0] n_div;
  logic [9:0] count_lo, count_hi;
  logic       done;
  logic [4:0] index;

  sspll_ctrl_trim #(.TRIM_GAIN(51)) dut (.*);

  always #10 clk = ~clk;

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    for (int n = 16; n < 32; n++)
      for (int span = -3; span <= 400; span++) begin
        @(negedge clk);
        n_div    = 5'(n);
        count_lo = 10'd300;
        count_hi = 10'(300 + span);
        start    = 1'b1;
        @(negedge clk);
        start = 1'b0;
        while (!done) @(negedge clk);
        $display("trim %0d %0d %0d", n, span, index);
      end
    $display("trim test done");
    $finish;
  end

endmodule
