// =============================================================================
// logic_tb.sv    sspll_ctrl between the reference and the loop model
// =============================================================================
module logic_tb;
  timeunit 1ps;
  timeprecision 1ps;

  localparam int HALF_PERIOD = 10000;
  localparam int EDGES       = 8;
  localparam int PULSES      = 4;

  // ---------------------------------------------------------------------------
  // Stimulus written once a cycle by the harness
  // ---------------------------------------------------------------------------
  // Offsets are picoseconds after the tick that follows each ref_clk edge.
  // Layout from bit 0: toggle, vhi, vlo, edge count (4), UPZ count (3), DNZ
  // count (3), DIV8 high time, DIV8 offsets, UPZ starts and widths, DNZ
  // starts and widths, 16 bits each.
  localparam int FIELDS   = 1 + EDGES + 4 * PULSES;
  localparam int HEADER   = 16;
  localparam int STIMULUS = HEADER + 16 * FIELDS;

  logic                ref_clk  = 1'b0;
  logic                tick     = 1'b0;
  logic                rst_n;
  logic                div8_clk = 1'b0;
  logic                upz      = 1'b0;
  logic                dnz      = 1'b0;
  logic                vhi      = 1'b0;
  logic                vlo      = 1'b0;
  logic [2:0]          reg_addr;
  logic [7:0]          reg_wdata;
  logic                reg_we;
  logic [STIMULUS-1:0] stimulus = '0;

  logic [7:0]  reg_rdata;
  logic        bias_en, pre_en, pre_mid, pre_lo, pre_hi, cnt_en;
  logic [14:0] band_t;
  logic        band_slow, sspd_en, fll_en, div_rstb;
  logic [5:0]  trim;
  logic [3:0]  div_p;
  logic        lock, lock_lost, cal_fail;

  always #HALF_PERIOD ref_clk = ~ref_clk;

  always @(posedge ref_clk) tick <= #1 ~tick;

  sspll_ctrl dut (.*);

  // ---------------------------------------------------------------------------
  // Outputs as one word, bit 0 first
  // ---------------------------------------------------------------------------
  logic [47:0] outputs;
  assign outputs = {reg_rdata, cal_fail, lock_lost, lock, div_rstb, div_p, trim,
                    fll_en, sspd_en, band_slow, band_t, cnt_en, pre_hi, pre_lo,
                    pre_mid, pre_en, bias_en};

  // ---------------------------------------------------------------------------
  // Edges of one cycle
  // ---------------------------------------------------------------------------
  function automatic int field(input int number);
    return int'(stimulus[HEADER + 16 * number +: 16]);
  endfunction

  always @(stimulus) begin
    int edges, ups, downs, high, start;
    vhi   = stimulus[1];
    vlo   = stimulus[2];
    edges = int'(stimulus[6:3]);
    ups   = int'(stimulus[9:7]);
    downs = int'(stimulus[12:10]);
    high  = field(0);
    for (int i = 0; i < edges; i++) begin
      start = field(1 + i);
      div8_clk <= #(start) 1'b1;
      div8_clk <= #(start + high) 1'b0;
    end
    for (int i = 0; i < ups; i++) begin
      start = field(1 + EDGES + 2 * i);
      upz <= #(start) 1'b1;
      upz <= #(start + field(2 + EDGES + 2 * i)) 1'b0;
    end
    for (int i = 0; i < downs; i++) begin
      start = field(1 + EDGES + 2 * PULSES + 2 * i);
      dnz <= #(start) 1'b1;
      dnz <= #(start + field(2 + EDGES + 2 * PULSES + 2 * i)) 1'b0;
    end
  end

endmodule
