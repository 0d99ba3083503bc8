// =============================================================================
// sspll_ctrl_trim.sv    Trim table step from the calibration counts
// =============================================================================
module sspll_ctrl_trim
  import sspll_ctrl_pkg::*;
#(
  parameter int TRIM_GAIN = 51
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [4:0] n_div,
  input  logic [9:0] count_lo,
  input  logic [9:0] count_hi,
  output logic       done,
  output logic [4:0] index
);

  localparam int QUOTIENT_BITS = 15;

  typedef enum logic [1:0] {IDLE, DIVIDE, SCAN} phase_t;

  phase_t                     phase;
  logic [3:0]                 bits_left;
  logic [QUOTIENT_BITS-1:0]   quotient;
  logic [9:0]                 remainder;
  logic [9:0]                 span;
  logic [10:0]                difference;
  logic [10:0]                shifted;
  logic [10:0]                product;

  assign difference = {1'b0, count_hi} - {1'b0, count_lo};
  assign shifted    = {remainder, quotient[QUOTIENT_BITS-1]};
  assign product    = 11'(TRIM_GAIN * n_div);

  // Quotient 16 * TRIM_GAIN * N / span by restoring division, then a walk up
  // the table bounds. A span of zero or less gives the top step.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= IDLE;
      bits_left <= '0;
      quotient  <= '0;
      remainder <= '0;
      span      <= '0;
      index     <= 5'(TRIM_START);
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE:
          if (start) begin
            index <= '0;
            if (difference[10] || difference == '0) begin
              quotient <= '1;
              phase    <= SCAN;
            end else begin
              span      <= difference[9:0];
              quotient  <= {product, 4'b0000};
              remainder <= '0;
              bits_left <= 4'(QUOTIENT_BITS);
              phase     <= DIVIDE;
            end
          end

        DIVIDE: begin
          if (shifted >= {1'b0, span}) begin
            remainder <= 10'(shifted - {1'b0, span});
            quotient  <= {quotient[QUOTIENT_BITS-2:0], 1'b1};
          end else begin
            remainder <= shifted[9:0];
            quotient  <= {quotient[QUOTIENT_BITS-2:0], 1'b0};
          end
          bits_left <= bits_left - 1'b1;
          if (bits_left == 4'd1)
            phase <= SCAN;
        end

        SCAN:
          if (index < 5'(TRIM_STEPS - 1) &&
              quotient >= QUOTIENT_BITS'(trim_bound(index + 1'b1)))
            index <= index + 1'b1;
          else begin
            done  <= 1'b1;
            phase <= IDLE;
          end

        default: phase <= IDLE;
      endcase
    end
  end

endmodule
