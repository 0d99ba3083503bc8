// =============================================================================
// sspll_ctrl_sync.sv    Reset, pulse and counting-tap crossings
// =============================================================================

// -----------------------------------------------------------------------------
// Reset, asserted at once and released on ref_clk
// -----------------------------------------------------------------------------
module sspll_ctrl_reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic reset_n
);

  logic [1:0] pipe;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) pipe <= 2'b00;
    else        pipe <= {pipe[0], 1'b1};

  assign reset_n = pipe[1];

endmodule

// -----------------------------------------------------------------------------
// Toggle synchroniser for one dead-zone pulse line
// -----------------------------------------------------------------------------
// The pulse itself clocks the toggle, so a pulse of any width is caught. Two
// pulses on one line within a reference cycle cancel, which the PFD cannot
// produce because it sees one REFD edge a cycle.
module sspll_ctrl_pulse_sync (
  input  logic clk,
  input  logic reset_n,
  input  logic pulse,
  output logic seen
);

  logic       toggle;
  logic [2:0] pipe;

  always_ff @(posedge pulse or negedge reset_n)
    if (!reset_n) toggle <= 1'b0;
    else          toggle <= ~toggle;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) pipe <= 3'b000;
    else          pipe <= {pipe[1:0], toggle};

  assign seen = pipe[2] ^ pipe[1];

endmodule

// -----------------------------------------------------------------------------
// DIV8 edge counter
// -----------------------------------------------------------------------------
// The counter runs on the divider's tap and is read on ref_clk only one full
// cycle after cnt_en has fallen, when it no longer moves, so the read needs no
// synchroniser (a multicycle path for the flow). The clear comes from one
// ref_clk flop and is released two cycles before the gate opens.
module sspll_ctrl_counter (
  input  logic       div8_clk,
  input  logic       clear_n,
  output logic [9:0] count
);

  always_ff @(posedge div8_clk or negedge clear_n)
    if (!clear_n) count <= '0;
    else          count <= count + 1'b1;

endmodule
