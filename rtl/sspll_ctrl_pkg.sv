// =============================================================================
// sspll_ctrl_pkg.sv    Sequencer states and trim tables of sspll_ctrl
// =============================================================================
package sspll_ctrl_pkg;

  typedef enum logic [3:0] {
    S_OFF     = 4'd0,
    S_BIAS    = 4'd1,
    S_SETTLE  = 4'd2,
    S_COUNT   = 4'd3,
    S_READ    = 4'd4,
    S_TRIM    = 4'd5,
    S_RELEASE = 4'd6,
    S_FLL     = 4'd7,
    S_RUN     = 4'd8,
    S_DROP    = 4'd9,
    S_FAILED  = 4'd10
  } state_t;

  localparam int TRIM_STEPS = 29;
  localparam int TRIM_START = 12;

  // Units of table step k, round(12 * 2^(k/12))
  function automatic logic [5:0] trim_units(input logic [4:0] index);
    case (index)
      5'd0:  trim_units = 6'd12;
      5'd1:  trim_units = 6'd13;
      5'd2:  trim_units = 6'd13;
      5'd3:  trim_units = 6'd14;
      5'd4:  trim_units = 6'd15;
      5'd5:  trim_units = 6'd16;
      5'd6:  trim_units = 6'd17;
      5'd7:  trim_units = 6'd18;
      5'd8:  trim_units = 6'd19;
      5'd9:  trim_units = 6'd20;
      5'd10: trim_units = 6'd21;
      5'd11: trim_units = 6'd23;
      5'd12: trim_units = 6'd24;
      5'd13: trim_units = 6'd25;
      5'd14: trim_units = 6'd27;
      5'd15: trim_units = 6'd29;
      5'd16: trim_units = 6'd30;
      5'd17: trim_units = 6'd32;
      5'd18: trim_units = 6'd34;
      5'd19: trim_units = 6'd36;
      5'd20: trim_units = 6'd38;
      5'd21: trim_units = 6'd40;
      5'd22: trim_units = 6'd43;
      5'd23: trim_units = 6'd45;
      5'd24: trim_units = 6'd48;
      5'd25: trim_units = 6'd51;
      5'd26: trim_units = 6'd54;
      5'd27: trim_units = 6'd57;
      default: trim_units = 6'd60;
    endcase
  endfunction

  // Lower edge of step k in sixteenths of a unit, ceil(192 * 2^((k - 0.5)/12))
  function automatic logic [9:0] trim_bound(input logic [4:0] index);
    case (index)
      5'd1:  trim_bound = 10'd198;
      5'd2:  trim_bound = 10'd210;
      5'd3:  trim_bound = 10'd222;
      5'd4:  trim_bound = 10'd236;
      5'd5:  trim_bound = 10'd249;
      5'd6:  trim_bound = 10'd264;
      5'd7:  trim_bound = 10'd280;
      5'd8:  trim_bound = 10'd297;
      5'd9:  trim_bound = 10'd314;
      5'd10: trim_bound = 10'd333;
      5'd11: trim_bound = 10'd353;
      5'd12: trim_bound = 10'd374;
      5'd13: trim_bound = 10'd396;
      5'd14: trim_bound = 10'd419;
      5'd15: trim_bound = 10'd444;
      5'd16: trim_bound = 10'd471;
      5'd17: trim_bound = 10'd498;
      5'd18: trim_bound = 10'd528;
      5'd19: trim_bound = 10'd559;
      5'd20: trim_bound = 10'd593;
      5'd21: trim_bound = 10'd628;
      5'd22: trim_bound = 10'd665;
      5'd23: trim_bound = 10'd705;
      5'd24: trim_bound = 10'd747;
      5'd25: trim_bound = 10'd791;
      5'd26: trim_bound = 10'd838;
      5'd27: trim_bound = 10'd888;
      5'd28: trim_bound = 10'd941;
      default: trim_bound = 10'd0;
    endcase
  endfunction

  function automatic logic [14:0] thermometer(input logic [3:0] code);
    for (int i = 0; i < 15; i++)
      thermometer[i] = (i < code);
  endfunction

endpackage
