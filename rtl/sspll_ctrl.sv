// =============================================================================
// sspll_ctrl.sv    Start-up, calibration and band tracking of the SSPLL
// =============================================================================
module sspll_ctrl
  import sspll_ctrl_pkg::*;
#(
  parameter int TRIM_GAIN = 51
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        div8_clk,
  input  logic        upz,
  input  logic        dnz,
  input  logic        vhi,
  input  logic        vlo,
  input  logic [2:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,
  output logic        bias_en,
  output logic        pre_en,
  output logic        pre_mid,
  output logic        pre_lo,
  output logic        pre_hi,
  output logic        cnt_en,
  output logic [14:0] band_t,
  output logic        band_slow,
  output logic        sspd_en,
  output logic        fll_en,
  output logic [5:0]  trim,
  output logic [3:0]  div_p,
  output logic        div_rstb,
  output logic        lock,
  output logic        lock_lost,
  output logic        cal_fail
);

  // ---------------------------------------------------------------------------
  // Sequence lengths in reference cycles
  // ---------------------------------------------------------------------------
  localparam int BIAS_CYCLES    = 32;
  localparam int SETTLE_CYCLES  = 4;
  localparam int SEARCH_CYCLES  = 32;
  localparam int CAL_CYCLES     = 96;
  localparam int FLL_QUIET      = 32;
  localparam int LOCK_QUIET     = 64;
  localparam int TRACK_HOLD     = 64;
  localparam int HOLDOFF_CYCLES = 8192;
  localparam int DROP_CYCLES    = 64;
  localparam int LOSS_WINDOW    = 64;
  localparam int ATTEMPT_CYCLES = 1024;

  localparam logic [2:0] STEP_CAL_LO = 3'd5;
  localparam logic [2:0] STEP_CAL_HI = 3'd6;

  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_DIVN   = 3'd1;
  localparam logic [2:0] ADDR_BAND   = 3'd2;
  localparam logic [2:0] ADDR_TRIM   = 3'd3;
  localparam logic [2:0] ADDR_STATUS = 3'd4;
  localparam logic [2:0] ADDR_COUNT  = 3'd5;
  localparam logic [2:0] ADDR_COUNTH = 3'd6;

  localparam logic [6:0] AGE_OLD = 7'(LOSS_WINDOW);

  // ---------------------------------------------------------------------------
  // Crossings
  // ---------------------------------------------------------------------------
  logic       reset_n;
  logic       up_seen;
  logic       dn_seen;
  logic [9:0] count;
  logic       count_clear_n;

  sspll_ctrl_reset_sync reset_sync (
    .clk(ref_clk), .rst_n(rst_n), .reset_n(reset_n));

  sspll_ctrl_pulse_sync up_sync (
    .clk(ref_clk), .reset_n(reset_n), .pulse(upz), .seen(up_seen));

  sspll_ctrl_pulse_sync dn_sync (
    .clk(ref_clk), .reset_n(reset_n), .pulse(dnz), .seen(dn_seen));

  sspll_ctrl_counter counter (
    .div8_clk(div8_clk), .clear_n(count_clear_n), .count(count));

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------
  state_t      state,         state_n;
  logic [2:0]  step,          step_n;
  logic [6:0]  timer,         timer_n;
  logic [3:0]  band,          band_n;
  logic [3:0]  best_band,     best_band_n;
  logic [9:0]  best_count,    best_count_n;
  logic [9:0]  count_lo,      count_lo_n;
  logic [9:0]  count_last,    count_last_n;
  logic        recal,         recal_n;
  logic [4:0]  index,         index_n;
  logic [6:0]  quiet,         quiet_n;
  logic [6:0]  age1,          age1_n;
  logic [6:0]  age2,          age2_n;
  logic [6:0]  age3,          age3_n;
  logic        attempt,       attempt_n;
  logic        attempt_on,    attempt_on_n;
  logic [9:0]  attempt_timer, attempt_timer_n;
  logic        locked,        locked_n;
  logic        lost,          lost_n;
  logic        failed,        failed_n;
  logic        track_up,      track_up_n;
  logic [6:0]  track_count,   track_count_n;
  logic [12:0] holdoff,       holdoff_n;
  logic        enable,        enable_n;
  logic        manual,        manual_n;
  logic [3:0]  manual_band,   manual_band_n;
  logic [3:0]  divn,          divn_n;
  logic        vhi_q,         vlo_q;

  logic        trim_start;
  logic        trim_done;
  logic [4:0]  trim_index;

  sspll_ctrl_trim #(.TRIM_GAIN(TRIM_GAIN)) trim_rule (
    .clk(ref_clk), .rst_n(reset_n), .start(trim_start),
    .n_div({1'b1, divn}), .count_lo(count_lo), .count_hi(count),
    .done(trim_done), .index(trim_index));

  // ---------------------------------------------------------------------------
  // Next state
  // ---------------------------------------------------------------------------
  logic [9:0]  target_search;
  logic [9:0]  target_cal;
  logic [3:0]  trial_bit;
  logic        fast_enough;
  logic [9:0]  miss_now;
  logic [9:0]  miss_best;
  logic [1:0]  pulses;
  logic [6:0]  age1_inc, age2_inc, age3_inc;
  logic        lose;
  logic        tracking;
  logic        enter_bias;
  logic        restart;

  assign target_search = {4'b0001, divn, 2'b00};                       // 4 N
  assign target_cal    = {4'b0001, divn, 2'b00} + {3'b001, divn, 3'b000}; // 12 N
  assign trial_bit     = 4'b1000 >> step[1:0];
  assign fast_enough   = count >= target_search;
  assign miss_now      = fast_enough ? count - target_search : target_search - count;
  assign miss_best     = best_count >= target_search ? best_count - target_search
                                                     : target_search - best_count;
  assign pulses        = {1'b0, up_seen} + {1'b0, dn_seen};
  assign age1_inc      = age1 == AGE_OLD ? AGE_OLD : age1 + 1'b1;
  assign age2_inc      = age2 == AGE_OLD ? AGE_OLD : age2 + 1'b1;
  assign age3_inc      = age3 == AGE_OLD ? AGE_OLD : age3 + 1'b1;

  always_comb begin
    state_n         = state;
    step_n          = step;
    timer_n         = timer == '0 ? '0 : timer - 1'b1;
    band_n          = band;
    best_band_n     = best_band;
    best_count_n    = best_count;
    count_lo_n      = count_lo;
    count_last_n    = count_last;
    recal_n         = recal;
    index_n         = index;
    quiet_n         = quiet;
    age1_n          = AGE_OLD;
    age2_n          = AGE_OLD;
    age3_n          = AGE_OLD;
    attempt_n       = attempt;
    attempt_on_n    = attempt_on;
    attempt_timer_n = attempt_timer;
    locked_n        = locked;
    lost_n          = lost;
    failed_n        = failed;
    track_up_n      = track_up;
    track_count_n   = '0;
    holdoff_n       = holdoff == '0 ? '0 : holdoff - 1'b1;
    enable_n        = enable;
    manual_n        = manual;
    manual_band_n   = manual_band;
    divn_n          = divn;
    trim_start      = 1'b0;
    lose            = 1'b0;
    enter_bias      = 1'b0;
    restart         = 1'b0;

    // Sequencer
    case (state)
      S_BIAS:
        if (timer == '0) begin
          timer_n = 7'(SETTLE_CYCLES - 1);
          state_n = S_SETTLE;
          if (manual) begin
            step_n          = STEP_CAL_LO;
            attempt_on_n    = 1'b1;
            attempt_timer_n = '0;
          end
        end

      S_SETTLE:
        if (timer == '0) begin
          state_n = S_COUNT;
          timer_n = step >= STEP_CAL_LO ? 7'(CAL_CYCLES - 1) : 7'(SEARCH_CYCLES - 1);
        end

      S_COUNT:
        if (timer == '0)
          state_n = S_READ;

      S_READ: begin
        count_last_n = count;
        state_n      = S_SETTLE;
        timer_n      = 7'(SETTLE_CYCLES - 1);
        step_n       = step + 1'b1;
        case (step)
          3'd0, 3'd1, 3'd2:
            band_n = (fast_enough ? band : band & ~trial_bit) | (trial_bit >> 1);
          3'd3: begin
            best_band_n  = band;
            best_count_n = count;
            if (!fast_enough)    band_n = band - 1'b1;
            else if (band == '1) band_n = band - 1'b1;
            else                 band_n = band + 1'b1;
          end
          3'd4: begin
            if (miss_now >= miss_best)
              band_n = best_band;
            attempt_on_n    = 1'b1;
            attempt_timer_n = '0;
          end
          STEP_CAL_LO:
            count_lo_n = count;
          default: begin
            // A target outside the two counts moves the band one step and
            // repeats the calibration, once at most.
            if (!recal && !manual && target_cal > count && band != 4'd0) begin
              band_n  = band - 1'b1;
              recal_n = 1'b1;
              step_n  = STEP_CAL_LO;
            end else if (!recal && !manual && target_cal < count_lo && band != 4'd15) begin
              band_n  = band + 1'b1;
              recal_n = 1'b1;
              step_n  = STEP_CAL_LO;
            end else begin
              state_n    = S_TRIM;
              step_n     = step;
              trim_start = 1'b1;
            end
          end
        endcase
      end

      S_TRIM:
        if (trim_done) begin
          index_n = trim_index;
          state_n = S_RELEASE;
        end

      S_RELEASE: begin
        state_n = S_FLL;
        quiet_n = '0;
      end

      S_FLL: begin
        quiet_n = pulses != '0 ? '0 : quiet + 1'b1;
        if (quiet_n == 7'(FLL_QUIET)) begin
          state_n = S_RUN;
          quiet_n = '0;
        end
      end

      S_RUN: begin
        if (pulses != '0 || vhi_q || vlo_q) quiet_n = '0;
        else if (quiet != 7'(LOCK_QUIET))   quiet_n = quiet + 1'b1;
        if (!locked && quiet_n == 7'(LOCK_QUIET)) begin
          locked_n     = 1'b1;
          attempt_on_n = 1'b0;
        end

        // Four pulses within the window, by the ages of the last three
        age1_n = age1_inc;
        age2_n = age2_inc;
        age3_n = age3_inc;
        if (pulses == 2'd1) begin
          lose   = age3_inc != AGE_OLD;
          age1_n = '0;
          age2_n = age1_inc;
          age3_n = age2_inc;
        end else if (pulses == 2'd2) begin
          lose   = age2_inc != AGE_OLD;
          age1_n = '0;
          age2_n = '0;
          age3_n = age1_inc;
        end
        if (lose) begin
          state_n  = S_DROP;
          timer_n  = 7'(DROP_CYCLES - 1);
          lost_n   = lost | locked;
          locked_n = 1'b0;
          age1_n   = AGE_OLD;
          age2_n   = AGE_OLD;
          age3_n   = AGE_OLD;
        end
      end

      S_DROP:
        if (timer == '0) begin
          state_n = S_RUN;
          quiet_n = '0;
        end

      default: ;
    endcase

    // Band tracking from the FLL step on
    tracking = !manual && (state == S_FLL || state == S_RUN || state == S_DROP);
    if (tracking && (vhi_q || vlo_q)) begin
      track_up_n    = vhi_q;
      track_count_n = (track_up != vhi_q || track_count == '0) ? 7'd1
                    : track_count == 7'(TRACK_HOLD) ? track_count : track_count + 1'b1;
      if (track_count_n == 7'(TRACK_HOLD) && holdoff == '0) begin
        track_count_n = '0;
        if (vhi_q && band != 4'd0) begin
          band_n  = band - 1'b1;
          index_n = index == '0 ? index : index - 1'b1;
        end else if (vlo_q && band != 4'd15) begin
          band_n  = band + 1'b1;
          index_n = index == 5'(TRIM_STEPS - 1) ? index : index + 1'b1;
        end
        if (locked)
          holdoff_n = 13'(HOLDOFF_CYCLES - 1);
      end
    end

    // Attempt timer, from the end of the band search to the lock flag
    if (attempt_on_n && attempt_on) begin
      attempt_timer_n = attempt_timer + 1'b1;
      if (attempt_timer == 10'(ATTEMPT_CYCLES - 1)) begin
        attempt_on_n = 1'b0;
        if (!attempt) begin
          attempt_n  = 1'b1;
          enter_bias = 1'b1;
        end else begin
          state_n  = S_FAILED;
          failed_n = 1'b1;
          locked_n = 1'b0;
        end
      end
    end

    // Register writes
    if (reg_we)
      case (reg_addr)
        ADDR_CTRL: begin
          enable_n = reg_wdata[0];
          manual_n = reg_wdata[2];
          restart  = reg_wdata[1] || reg_wdata[0] != enable || reg_wdata[2] != manual;
        end
        ADDR_DIVN: begin
          divn_n  = reg_wdata[3:0];
          restart = reg_wdata[3:0] != divn;
        end
        ADDR_BAND:
          manual_band_n = reg_wdata[3:0];
        ADDR_STATUS:
          if (reg_wdata[1]) lost_n = 1'b0;
        default: ;
      endcase
    if (state == S_OFF)
      restart = 1'b1;

    if (!enable_n) begin
      state_n      = S_OFF;
      band_n       = 4'd8;
      attempt_on_n = 1'b0;
      locked_n     = 1'b0;
      holdoff_n    = '0;
    end else if (restart) begin
      enter_bias = 1'b1;
      attempt_n  = 1'b0;
      failed_n   = 1'b0;
      lost_n     = 1'b0;
      index_n    = 5'(TRIM_START);
    end

    if (enable_n && enter_bias) begin
      state_n       = S_BIAS;
      timer_n       = 7'(BIAS_CYCLES - 1);
      step_n        = '0;
      band_n        = manual_n ? manual_band_n : 4'd8;
      recal_n       = 1'b0;
      quiet_n       = '0;
      locked_n      = 1'b0;
      attempt_on_n  = 1'b0;
      holdoff_n     = '0;
      track_count_n = '0;
    end
  end

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      state         <= S_OFF;
      step          <= '0;
      timer         <= '0;
      band          <= 4'd8;
      best_band     <= '0;
      best_count    <= '0;
      count_lo      <= '0;
      count_last    <= '0;
      recal         <= 1'b0;
      index         <= 5'(TRIM_START);
      quiet         <= '0;
      age1          <= AGE_OLD;
      age2          <= AGE_OLD;
      age3          <= AGE_OLD;
      attempt       <= 1'b0;
      attempt_on    <= 1'b0;
      attempt_timer <= '0;
      locked        <= 1'b0;
      lost          <= 1'b0;
      failed        <= 1'b0;
      track_up      <= 1'b0;
      track_count   <= '0;
      holdoff       <= '0;
      enable        <= 1'b1;
      manual        <= 1'b0;
      manual_band   <= 4'd8;
      divn          <= 4'd4;
      vhi_q         <= 1'b0;
      vlo_q         <= 1'b0;
    end else begin
      state         <= state_n;
      step          <= step_n;
      timer         <= timer_n;
      band          <= band_n;
      best_band     <= best_band_n;
      best_count    <= best_count_n;
      count_lo      <= count_lo_n;
      count_last    <= count_last_n;
      recal         <= recal_n;
      index         <= index_n;
      quiet         <= quiet_n;
      age1          <= age1_n;
      age2          <= age2_n;
      age3          <= age3_n;
      attempt       <= attempt_n;
      attempt_on    <= attempt_on_n;
      attempt_timer <= attempt_timer_n;
      locked        <= locked_n;
      lost          <= lost_n;
      failed        <= failed_n;
      track_up      <= track_up_n;
      track_count   <= track_count_n;
      holdoff       <= holdoff_n;
      enable        <= enable_n;
      manual        <= manual_n;
      manual_band   <= manual_band_n;
      divn          <= divn_n;
      vhi_q         <= vhi;
      vlo_q         <= vlo;
    end
  end

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------
  // Every output comes straight from a flip-flop, loaded from the next state,
  // so that no decoding glitch reaches a preset switch, pump or bank driver.
  logic calibrating_n;
  logic presetting_n;

  assign calibrating_n = state_n == S_SETTLE || state_n == S_COUNT || state_n == S_READ;
  assign presetting_n  = calibrating_n || state_n == S_BIAS || state_n == S_TRIM;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      bias_en       <= 1'b0;
      pre_en        <= 1'b0;
      pre_mid       <= 1'b0;
      pre_lo        <= 1'b0;
      pre_hi        <= 1'b0;
      cnt_en        <= 1'b0;
      count_clear_n <= 1'b0;
      band_t        <= thermometer(4'd8);
      band_slow     <= 1'b0;
      sspd_en       <= 1'b0;
      fll_en        <= 1'b0;
      trim          <= trim_units(5'(TRIM_START));
      div_p         <= 4'd4;
      div_rstb      <= 1'b0;
      lock          <= 1'b0;
      lock_lost     <= 1'b0;
      cal_fail      <= 1'b0;
      reg_rdata     <= '0;
    end else begin
      bias_en   <= state_n != S_OFF;
      pre_en    <= presetting_n;
      pre_lo    <= calibrating_n && step_n == STEP_CAL_LO;
      pre_hi    <= calibrating_n && step_n == STEP_CAL_HI;
      pre_mid   <= presetting_n && !(calibrating_n && step_n >= STEP_CAL_LO);
      cnt_en    <= state_n == S_COUNT;
      band_t    <= thermometer(band_n);
      band_slow <= locked_n || holdoff_n != '0;
      sspd_en   <= state_n == S_RUN;
      fll_en    <= state_n == S_FLL || state_n == S_RUN || state_n == S_DROP ||
                   state_n == S_FAILED;
      div_rstb  <= state_n == S_RELEASE || state_n == S_FLL || state_n == S_RUN ||
                   state_n == S_DROP || state_n == S_FAILED;
      trim      <= trim_units(index_n);
      div_p     <= divn_n;
      lock      <= locked_n;
      lock_lost <= lost_n;
      cal_fail  <= failed_n;

      // The clear is held until two cycles before the gate opens.
      count_clear_n <= state_n == S_COUNT || state_n == S_READ ||
                       (state_n == S_SETTLE && timer_n < 7'd2);

      case (reg_addr)
        ADDR_CTRL:   reg_rdata <= {5'b0, manual, 1'b0, enable};
        ADDR_DIVN:   reg_rdata <= {4'b0, divn};
        ADDR_BAND:   reg_rdata <= {3'b0, band_slow, band};
        ADDR_TRIM:   reg_rdata <= {3'b0, index};
        ADDR_STATUS: reg_rdata <= {state, attempt, failed, lost, locked};
        ADDR_COUNT:  reg_rdata <= count_last[7:0];
        ADDR_COUNTH: reg_rdata <= {6'b0, count_last[9:8]};
        default:     reg_rdata <= '0;
      endcase
    end
  end

endmodule
