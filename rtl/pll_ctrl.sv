// ------------------------------------------------------------------------------------------
// pll_ctrl.sv : registers, sequencer, calibration and lock detect
// ------------------------------------------------------------------------------------------

module pll_ctrl (
  input  logic       ref_clk,
  input  logic       div_clk,
  input  logic       cnt_clk,
  input  logic       rst_n,
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [3:0] band,
  output logic [2:0] trim,
  output logic       mc,
  output logic       cal,
  output logic [1:0] csel,
  output logic       pchg,
  output logic [6:0] vsel,
  output logic       en_bias,
  output logic       en_vco,
  output logic       en_buf,
  output logic       en_presc,
  output logic       presc_rst,
  output logic       en_cp,
  output logic       en_pfd,
  output logic       en_drv,
  output logic       lock,
  output logic       cal_fail
);

  // ========================================================================================
  // Constants
  // ========================================================================================
  // register addresses
  localparam logic [3:0] ADDR_CTRL     = 4'h0;
  localparam logic [3:0] ADDR_BAND     = 4'h1;
  localparam logic [3:0] ADDR_TRIM     = 4'h2;
  localparam logic [3:0] ADDR_STEP_LO  = 4'h3;
  localparam logic [3:0] ADDR_STEP_HI  = 4'h4;
  localparam logic [3:0] ADDR_VSEL     = 4'h5;
  localparam logic [3:0] ADDR_TEST_EN  = 4'h6;
  localparam logic [3:0] ADDR_TEST_CAL = 4'h7;

  // Sequence lengths in reference cycles. The first search count opens 40 ns after the
  // enables, over twice the 17 ns that vcal and the ring take to settle at the slowest
  // corner. The wake step turns the pump on 43 ns before the first comparison, which its
  // up source needs at the trim codes the chord gives. The filter is held at the mid tap
  // through the counts, so the precharge starts within 0.1 V of its tap. 22 cycles leave C1
  // within half a tap LSB of it at the slowest time constant (14.2 ns, ss and 125 C) and
  // give the pump 77 ns before the release.
  localparam int START_CYCLES     = 10;
  localparam int SEARCH_SETTLE    = 2;
  localparam int SEARCH_COUNT     = 12;
  localparam int SEARCH_READ      = 2;
  localparam int CHORD_SETTLE     = 4;
  localparam int CHORD_COUNT      = 100;
  localparam int CHORD_READ       = 2;
  localparam int DIVIDE_CYCLES    = 5;
  localparam int PRECHARGE_CYCLES = 22;
  localparam int WAKE_CYCLES      = 12;
  localparam int WINDOW_CYCLES    = 32;
  localparam int CLEAN_WINDOWS    = 3;
  localparam int RESTART_TIMEOUT  = 300;
  localparam int REFRESH_PERIOD   = 3000;

  localparam int SEARCH_LAST = SEARCH_SETTLE + SEARCH_COUNT + SEARCH_READ - 1;
  localparam int LOW_LAST    = CHORD_SETTLE + CHORD_COUNT - 1;
  localparam int HIGH_LAST   = CHORD_SETTLE + CHORD_COUNT + CHORD_READ - 1;

  // Search thresholds are 12-cycle counts of f / 2 at the mode's target (4.9875, 4.8 and
  // 5.1 GHz give 99.75, 96 and 102) raised by half a band step (3 %), so that the search
  // keeps the band nearest the target rather than the one below it. A count decides over
  // one count below its limit, so 103, 99 and 105 put that span at +2.3 to +3.3 %, +2.1 to
  // +3.1 % and +2.0 to +2.9 %.
  localparam logic [10:0] SEARCH_LIMIT_SPREAD = 11'd103;
  localparam logic [10:0] SEARCH_LIMIT_INT16  = 11'd99;
  localparam logic [10:0] SEARCH_LIMIT_INT17  = 11'd105;

  // The precharge aims at the ratio the modulator starts from, four times its 100-cycle
  // count of f / 2. The spread restarts at its top, 16 + 2/3 (5.000 GHz, 833.33, so 3333),
  // and integer mode divides by 16 or 17 (4.8 and 5.1 GHz, 800 and 850, so 3200 and 3400).
  // Held at the bottom, the spread starts 4800 * step / 2^24 lower, which takes
  // 0.05722 * step off the target (16.65 for step 291, so 3317). In 2^-11 units the target
  // is (3333.33 + 0.5) * 2^11, so that the shift rounds, and the slope is 117, which stays
  // within 0.1 of the exact figure over every step.
  localparam logic [14:0] TARGET4_TOP     = 15'd3333;
  localparam logic [14:0] TARGET4_INT16   = 15'd3200;
  localparam logic [14:0] TARGET4_INT17   = 15'd3400;
  localparam logic [22:0] TARGET4_TOP_Q11 = 23'd6827691;
  localparam logic [6:0]  BOTTOM_SLOPE    = 7'd117;

  // window of the predicted tap, 0.22 to 0.48 V, and the mid tap
  localparam logic [8:0] TAP_MIN = 9'd8;
  localparam logic [8:0] TAP_MAX = 9'd119;
  localparam logic [6:0] TAP_MID = 7'd64;

  // Trim thresholds on the chord D = N_high - N_low. The code is the number of thresholds
  // that D does not exceed, which is round(ln(7600 / (I0 * D)) / ln r) clamped to 0..7 with
  // I0 = 36 uA and r = 1.12. Threshold k is floor(7600 / (I0 * r^(k + 0.5))), held in bits
  // 12k + 11 to 12k, so 199 is threshold 0 and 101 threshold 6.
  localparam logic [83:0] TRIM_LIMITS = {12'd101, 12'd113, 12'd126, 12'd141,
                                         12'd159, 12'd178, 12'd199};

  // ========================================================================================
  // Reset release
  // ========================================================================================
  logic ref_rst_n;

  pll_rst_sync u_ref_rst (.clk(ref_clk), .arst_n(rst_n), .srst_n(ref_rst_n));

  // ========================================================================================
  // Register block
  // ========================================================================================
  // The registers are held XORed with their reset values, so every flop resets to zero, and
  // they leave reset straight from rst_n. A write on the first reference edge after reset is
  // then taken, even by a zero-initialised simulation that never saw a reset edge. With no
  // write in flight each flop's input equals its reset value, so the unsynchronised release
  // cannot upset it.
  typedef struct packed {
    logic [5:0] ctrl;      // hold_bottom, int_17, int_mode, standby, spread, enable
    logic [4:0] band;      // ovr, band
    logic [3:0] trim;      // ovr, trim
    logic [1:0] step_hi;
    logic [7:0] step_lo;
    logic [7:0] vsel;      // ovr, tap
    logic [7:0] test_en;   // ovr, drv, pfd, cp, presc, buf, vco, bias
    logic [5:0] test_cal;  // ovr, pchg, csel, cal, presc_rst
  } regs_t;

  localparam regs_t REG_RESET = {6'b000010, 5'h08, 4'h4, 2'h1, 8'h23, 8'h40, 8'h00, 6'b000101};

  regs_t      regs, regs_next, reg_flops;
  logic       write_ctrl, write_band, write_trim, write_step_lo, write_step_hi;
  logic       write_vsel, write_test_en, write_test_cal;
  logic       r_enable, r_spread, r_standby, r_int_mode, r_int_17, r_hold_bottom;
  logic       r_band_ovr, r_trim_ovr, r_vsel_ovr, r_test_en_ovr, r_test_cal_ovr;
  logic [3:0] r_band;
  logic [2:0] r_trim;
  logic [9:0] r_step;
  logic [6:0] r_vsel;
  logic [6:0] r_test_en;
  logic       r_test_presc_rst, r_test_cal, r_test_pchg;
  logic [1:0] r_test_csel;

  // write strobes, none for the unused addresses
  assign write_ctrl     = reg_we && reg_addr == ADDR_CTRL;
  assign write_band     = reg_we && reg_addr == ADDR_BAND;
  assign write_trim     = reg_we && reg_addr == ADDR_TRIM;
  assign write_step_lo  = reg_we && reg_addr == ADDR_STEP_LO;
  assign write_step_hi  = reg_we && reg_addr == ADDR_STEP_HI;
  assign write_vsel     = reg_we && reg_addr == ADDR_VSEL;
  assign write_test_en  = reg_we && reg_addr == ADDR_TEST_EN;
  assign write_test_cal = reg_we && reg_addr == ADDR_TEST_CAL;

  // reserved bits are not stored
  assign regs_next = {write_ctrl     ? reg_wdata[5:0]                : regs.ctrl,
                      write_band     ? {reg_wdata[7], reg_wdata[3:0]} : regs.band,
                      write_trim     ? {reg_wdata[7], reg_wdata[2:0]} : regs.trim,
                      write_step_hi  ? reg_wdata[1:0]                : regs.step_hi,
                      write_step_lo  ? reg_wdata                     : regs.step_lo,
                      write_vsel     ? reg_wdata                     : regs.vsel,
                      write_test_en  ? reg_wdata                     : regs.test_en,
                      write_test_cal ? {reg_wdata[7], reg_wdata[4:0]} : regs.test_cal};

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reg_flops <= '0;
    else        reg_flops <= regs_next ^ REG_RESET;

  assign regs = reg_flops ^ REG_RESET;
  assign {r_hold_bottom, r_int_17, r_int_mode, r_standby, r_spread, r_enable,
          r_band_ovr, r_band, r_trim_ovr, r_trim, r_step, r_vsel_ovr, r_vsel,
          r_test_en_ovr, r_test_en,
          r_test_cal_ovr, r_test_pchg, r_test_csel, r_test_cal, r_test_presc_rst} = regs;

  // mode as the target it sets: 0 spread, 2 integer 16, 3 integer 17
  logic [1:0] mode_reg;

  assign mode_reg = {r_int_mode, r_int_mode & r_int_17};

  // ========================================================================================
  // Counter on cnt_clk
  // ========================================================================================
  // The ring's top band reaches 9.24 GHz at ff/-40 C, so cnt_clk runs up to 4.62 GHz and 100
  // cycles count up to 1540, which 11 bits hold. A phase limit of one cnt_clk cycle passes
  // every phase error under two ring cycles (43 degrees in lock) and fails every one over four
  // (86 degrees).
  logic        count_gate, count_clear;
  logic [1:0]  phase_gate, phase_clear;
  logic [10:0] count;
  logic [1:0]  phase_good, phase_bad;

  pll_count #(.W(11), .PHASE_LIMIT(1)) u_count (
    .cnt_clk(cnt_clk), .rst_n(rst_n), .ref_clk(ref_clk), .div_clk(div_clk),
    .count_gate(count_gate), .count_clear(count_clear),
    .phase_gate(phase_gate), .phase_clear(phase_clear),
    .count(count), .phase_good(phase_good), .phase_bad(phase_bad)
  );

  // ========================================================================================
  // Sequencer
  // ========================================================================================
  typedef enum logic [3:0] {
    S_OFF, S_START, S_SEARCH, S_LOW, S_HIGH, S_DIVIDE, S_PRECHARGE, S_WAKE, S_ARM, S_RUN,
    S_STANDBY, S_FAIL
  } state_t;

  state_t      state, state_next;
  logic [6:0]  tick, tick_next;
  logic [1:0]  sar_step, sar_step_next;
  logic [3:0]  band_code, band_code_next;
  logic        refresh, refresh_next;
  logic [3:0]  refresh_band, refresh_band_next;
  logic        band_stepped, band_stepped_next;
  logic        step_up, step_up_next;
  logic [1:0]  cal_mode, cal_mode_next;
  logic [10:0] n_low, n_low_next;
  logic [10:0] n_high, n_high_next;
  logic [18:0] remainder, remainder_next;
  logic [7:0]  quotient, quotient_next;
  logic        tap_bad, tap_bad_next;
  logic        tap_low, tap_low_next;
  logic        chord_bad, chord_bad_next;
  logic [2:0]  trim_calc, trim_calc_next;
  logic [2:0]  trim_code, trim_code_next;
  logic [6:0]  tap, tap_next;
  logic        lock_next;
  logic        cal_fail_next;
  logic [8:0]  since_clean, since_clean_next;
  logic [1:0]  clean_count, clean_count_next;
  logic [11:0] refresh_timer, refresh_timer_next;

  // lock detect results, from the window logic below
  logic        window_done;
  logic        window_result;
  logic        window_clean;
  logic        locking;
  logic        timed_out;

  // ----------------------------------------------------------------------------------------
  // mode targets
  // ----------------------------------------------------------------------------------------
  logic [10:0] search_limit;
  logic [14:0] target4;
  logic [22:0] bottom_q11;
  logic [14:0] target4_bottom;

  assign bottom_q11     = TARGET4_TOP_Q11 - {13'd0, r_step} * {16'd0, BOTTOM_SLOPE};
  assign target4_bottom = 15'(bottom_q11 >> 11);

  always_comb
    case (cal_mode)
      2'd2:    begin search_limit = SEARCH_LIMIT_INT16;  target4 = TARGET4_INT16;  end
      2'd3:    begin search_limit = SEARCH_LIMIT_INT17;  target4 = TARGET4_INT17;  end
      default: begin
        search_limit = SEARCH_LIMIT_SPREAD;
        target4      = r_hold_bottom ? target4_bottom : TARGET4_TOP;
      end
    endcase

  // Nothing is left to calibrate when band, trim and tap are all overridden, so the start
  // goes straight to the precharge.
  logic   codes_fixed;
  state_t calibrate_state;

  assign codes_fixed = r_band_ovr && r_trim_ovr && r_vsel_ovr;

  always_comb
    if (codes_fixed)     calibrate_state = S_PRECHARGE;
    else if (r_band_ovr) calibrate_state = S_LOW;
    else                 calibrate_state = S_SEARCH;

  // A standby exit goes straight to the wake step unless a mode was written in standby,
  // which makes it a cold start.
  state_t exit_state;

  always_comb
    if (mode_reg == cal_mode) exit_state = S_WAKE;
    else                      exit_state = S_START;

  // ----------------------------------------------------------------------------------------
  // chord arithmetic
  // ----------------------------------------------------------------------------------------
  // tap = round(127 * (N_target - N_low) / D) by restoring division, two quotient bits a
  // cycle from the cycle after the high count. The quotient
  // floor(127 * 4 (N_target - N_low) / 2D) is twice the tap, and its last bit rounds it.
  logic signed [12:0] chord;
  logic signed [15:0] offset4;
  logic        [18:0] product;
  logic        [20:0] divisor_top;
  logic        [2:0]  trim_from_chord;
  logic        [11:0] chord_value;
  logic        [12:0] divisor;
  logic        [2:0]  bit_high, bit_low;
  logic        [19:0] divisor_high, divisor_low;
  logic               quotient_high, quotient_low;
  logic        [18:0] remainder_mid, remainder_end;
  logic        [8:0]  tap_rounded;
  logic        [6:0]  tap_value;

  assign chord         = $signed({2'b00, n_high}) - $signed({2'b00, n_low});
  assign offset4       = $signed({1'b0, target4}) - $signed({3'b000, n_low, 2'b00});
  assign chord_value   = chord[11:0];
  assign product       = {offset4[11:0], 7'd0} - {7'd0, offset4[11:0]};
  assign divisor_top   = {chord_value, 1'b0, 8'd0};
  assign divisor       = {chord_value, 1'b0};

  // quotient bits 7 and 6 at tick 0, down to 1 and 0 at tick 3
  assign bit_high      = {~tick[1:0], 1'b1};
  assign bit_low       = {~tick[1:0], 1'b0};
  assign divisor_high  = {7'd0, divisor} << bit_high;
  assign divisor_low   = {7'd0, divisor} << bit_low;
  assign quotient_high = {1'b0, remainder} >= divisor_high;
  assign remainder_mid = quotient_high ? remainder - divisor_high[18:0] : remainder;
  assign quotient_low  = {1'b0, remainder_mid} >= divisor_low;
  assign remainder_end = quotient_low ? remainder_mid - divisor_low[18:0] : remainder_mid;

  assign tap_rounded   = ({1'b0, quotient} + 9'd1) >> 1;
  assign tap_value     = tap_rounded[6:0];

  always_comb begin
    trim_from_chord = 3'd0;
    for (int k = 0; k < 7; k++)
      if (chord_value <= TRIM_LIMITS[12*k +: 12]) trim_from_chord = trim_from_chord + 3'd1;
  end

  // ----------------------------------------------------------------------------------------
  // refresh steering
  // ----------------------------------------------------------------------------------------
  // A prediction outside the usable taps moves the kept band one step toward the target and
  // counts again, until the tap fits, the bank ends or the steps would turn back. Under band
  // override the band is the user's, so only the tap is clamped.
  logic tap_usable;
  logic step_toward_down;
  logic band_can_step;

  assign tap_usable       = !tap_bad && tap_rounded >= TAP_MIN && tap_rounded <= TAP_MAX;
  assign step_toward_down = tap_low || (!tap_bad && tap_rounded < TAP_MIN);
  assign band_can_step    = !r_band_ovr &&
                            !(band_stepped && step_up == step_toward_down) &&
                            (step_toward_down ? band_code != 4'd0 : band_code != 4'd15);

  // ----------------------------------------------------------------------------------------
  // next state
  // ----------------------------------------------------------------------------------------
  always_comb begin
    state_next         = state;
    tick_next          = tick + 7'd1;
    sar_step_next      = sar_step;
    band_code_next     = band_code;
    refresh_next       = refresh;
    refresh_band_next  = refresh_band;
    band_stepped_next  = band_stepped;
    step_up_next       = step_up;
    cal_mode_next      = cal_mode;
    n_low_next         = n_low;
    n_high_next        = n_high;
    remainder_next     = remainder;
    quotient_next      = quotient;
    tap_bad_next       = tap_bad;
    tap_low_next       = tap_low;
    chord_bad_next     = chord_bad;
    trim_calc_next     = trim_calc;
    trim_code_next     = trim_code;
    tap_next           = tap;
    lock_next          = lock;
    cal_fail_next      = cal_fail;
    since_clean_next   = since_clean;
    clean_count_next   = clean_count;
    refresh_timer_next = refresh_timer;
    timed_out          = 1'b0;

    if (state == S_STANDBY || (refresh && (state == S_LOW || state == S_HIGH ||
                                           state == S_DIVIDE)))
      refresh_timer_next = refresh_timer + 12'd1;

    case (state)
      S_OFF: begin
        lock_next     = 1'b0;
        cal_fail_next = 1'b0;
        tick_next     = '0;
        if (r_enable) begin
          state_next = S_START;
          tap_next   = TAP_MID;
        end
      end

      // bias and ring start with the prescaler held
      S_START:
        if (int'(tick) == START_CYCLES - 1) begin
          tick_next      = '0;
          cal_mode_next  = mode_reg;
          refresh_next   = 1'b0;
          state_next     = calibrate_state;
          sar_step_next  = '0;
          band_code_next = 4'b1000;
        end

      // successive approximation, one band bit a count
      S_SEARCH:
        if (int'(tick) == SEARCH_LAST) begin
          tick_next = '0;
          if (count >= search_limit) band_code_next[3 - sar_step] = 1'b0;
          if (sar_step == 2'd3) begin
            state_next = S_LOW;
          end else begin
            band_code_next[2 - sar_step] = 1'b1;
            sar_step_next                = sar_step + 2'd1;
          end
        end

      // counts at vcal low and high
      S_LOW:
        if (int'(tick) == LOW_LAST) begin
          tick_next  = '0;
          state_next = S_HIGH;
        end

      // The low count is read while vcal moves to the high tap.
      S_HIGH:
        if (int'(tick) == CHORD_READ - 1) begin
          n_low_next = count;
        end else if (int'(tick) == HIGH_LAST) begin
          tick_next      = '0;
          n_high_next    = count;
          remainder_next = product;
          quotient_next  = '0;
          tap_low_next   = offset4 < 0;
          state_next     = S_DIVIDE;
        end

      // predicted tap and trim
      S_DIVIDE:
        if (int'(tick) < DIVIDE_CYCLES - 1) begin
          remainder_next          = remainder_end;
          quotient_next[bit_high] = quotient_high;
          quotient_next[bit_low]  = quotient_low;
          if (tick == 7'd0) begin
            trim_calc_next = trim_from_chord;
            chord_bad_next = chord <= 0;
            tap_bad_next   = (chord <= 0) || (offset4 < 0) ||
                             ({2'b00, product} >= divisor_top);
          end
        end else begin
          tick_next = '0;
          if (refresh) begin
            state_next = S_STANDBY;
            if (tap_usable) begin
              tap_next = tap_value;
            end else if (chord_bad) begin
              // no slope to steer by, so the kept codes stay
            end else if (band_can_step) begin
              band_code_next    = step_toward_down ? band_code - 4'd1 : band_code + 4'd1;
              band_stepped_next = 1'b1;
              step_up_next      = !step_toward_down;
              state_next        = S_LOW;
            end else begin
              tap_next = step_toward_down ? TAP_MIN[6:0] : TAP_MAX[6:0];
            end
          end else if (!tap_usable) begin
            if (tap_low)                            tap_next = 7'd0;
            else if (tap_bad || tap_rounded > 9'd127) tap_next = 7'd127;
            else                                    tap_next = tap_value;
            cal_fail_next = 1'b1;
            state_next    = S_FAIL;
          end else begin
            tap_next       = tap_value;
            trim_code_next = trim_calc;
            state_next     = S_PRECHARGE;
          end
        end

      // filter precharged to the predicted tap, pump on with the detector off
      S_PRECHARGE:
        if (int'(tick) == PRECHARGE_CYCLES - 1) begin
          tick_next = '0;
          if (r_standby) begin
            state_next         = S_STANDBY;
            refresh_timer_next = '0;
          end else begin
            state_next = S_ARM;
          end
        end

      // standby exit, pump on with the detector off while the ring starts
      S_WAKE:
        if (int'(tick) == WAKE_CYCLES - 1) begin
          tick_next = '0;
          if (r_standby) begin
            state_next         = S_STANDBY;
            refresh_timer_next = '0;
          end else begin
            state_next = S_ARM;
          end
        end

      // detector on one cycle before the prescaler's release
      S_ARM: begin
        state_next       = S_RUN;
        tick_next        = '0;
        lock_next        = 1'b0;
        since_clean_next = '0;
        clean_count_next = '0;
      end

      S_RUN: begin
        tick_next        = '0;
        since_clean_next = since_clean + 9'd1;
        timed_out        = int'(since_clean) == RESTART_TIMEOUT - 1 && !locking;
        if (window_result) begin
          lock_next        = locking;
          clean_count_next = !window_clean ? 2'd0 :
                             (clean_count == 2'd3 ? 2'd3 : clean_count + 2'd1);
          if (locking) since_clean_next = '0;
        end
        if (r_standby) begin
          state_next         = S_LOW;
          refresh_next       = 1'b1;
          refresh_band_next  = band_code;
          band_stepped_next  = 1'b0;
          refresh_timer_next = '0;
          tick_next          = '0;
          lock_next          = 1'b0;
        end else if (mode_reg != cal_mode || (timed_out && !r_band_ovr)) begin
          tick_next      = '0;
          lock_next      = 1'b0;
          cal_mode_next  = mode_reg;
          refresh_next   = 1'b0;
          state_next     = calibrate_state;
          sar_step_next  = '0;
          band_code_next = 4'b1000;
          tap_next       = TAP_MID;
        end else if (timed_out) begin
          cal_fail_next    = 1'b1;
          since_clean_next = '0;
        end
      end

      // codes kept, filter precharged, tap refreshed
      S_STANDBY: begin
        tick_next = '0;
        if (!r_standby) begin
          state_next = exit_state;
        end else if (int'(refresh_timer) >= REFRESH_PERIOD - 1) begin
          state_next         = S_LOW;
          refresh_next       = 1'b1;
          refresh_band_next  = band_code;
          band_stepped_next  = 1'b0;
          refresh_timer_next = '0;
        end
      end

      // parked until the next enable
      S_FAIL: tick_next = '0;

      default: state_next = S_OFF;
    endcase

    // A standby exit aborts a refresh at once and keeps the band and tap from before it.
    if (refresh && !r_standby && (state == S_LOW || state == S_HIGH || state == S_DIVIDE)) begin
      state_next     = exit_state;
      tick_next      = '0;
      tap_next       = tap;
      band_code_next = refresh_band;
      refresh_next   = 1'b0;
    end

    if (!r_enable) begin
      state_next = S_OFF;
      tick_next  = '0;
    end
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state         <= S_OFF;
      tick          <= '0;
      sar_step      <= '0;
      band_code     <= 4'd8;
      refresh       <= 1'b0;
      refresh_band  <= 4'd8;
      band_stepped  <= 1'b0;
      step_up       <= 1'b0;
      cal_mode      <= '0;
      n_low         <= '0;
      n_high        <= '0;
      remainder     <= '0;
      quotient      <= '0;
      tap_bad       <= 1'b0;
      tap_low       <= 1'b0;
      chord_bad     <= 1'b0;
      trim_calc     <= 3'd4;
      trim_code     <= 3'd4;
      tap           <= 7'd64;
      lock          <= 1'b0;
      cal_fail      <= 1'b0;
      since_clean   <= '0;
      clean_count   <= '0;
      refresh_timer <= '0;
    end else begin
      state         <= state_next;
      tick          <= tick_next;
      sar_step      <= sar_step_next;
      band_code     <= band_code_next;
      refresh       <= refresh_next;
      refresh_band  <= refresh_band_next;
      band_stepped  <= band_stepped_next;
      step_up       <= step_up_next;
      cal_mode      <= cal_mode_next;
      n_low         <= n_low_next;
      n_high        <= n_high_next;
      remainder     <= remainder_next;
      quotient      <= quotient_next;
      tap_bad       <= tap_bad_next;
      tap_low       <= tap_low_next;
      chord_bad     <= chord_bad_next;
      trim_calc     <= trim_calc_next;
      trim_code     <= trim_code_next;
      tap           <= tap_next;
      lock          <= lock_next;
      cal_fail      <= cal_fail_next;
      since_clean   <= since_clean_next;
      clean_count   <= clean_count_next;
      refresh_timer <= refresh_timer_next;
    end

  // ========================================================================================
  // Lock detect windows
  // ========================================================================================
  // div edges counted in Gray code on div_clk are compared over 32 reference cycles. Two
  // phase lanes take turns, each gated from the last cycle before its window to the window's
  // end, so every reference edge of a window is checked. A window's flags are read four
  // cycles after its gate closes and then cleared. Lock needs three clean windows in a row.
  localparam int RESULT_TICK = 3;
  localparam int CLEAR_FIRST = 4;
  localparam int CLEAR_LAST  = 7;

  logic [5:0] div_gray;
  logic [5:0] div_gray_sync;
  logic [5:0] div_seen;
  logic [5:0] div_start;
  logic [5:0] div_edges;
  logic [4:0] window_tick;
  logic [4:0] window_tick_next;
  logic       lane;
  logic       lane_next;
  logic       window_seen;
  logic       count_ok;
  logic       running;

  pll_sync #(.W(6)) u_div_sync (
    .clk(ref_clk), .rst_n(ref_rst_n), .d(div_gray), .q(div_gray_sync)
  );

  always_comb
    for (int i = 0; i < 6; i++) div_seen[i] = ^(div_gray_sync >> i);

  assign running          = (state == S_RUN) && (state_next == S_RUN);
  assign div_edges        = div_seen - div_start;
  assign window_done      = (state == S_RUN) && (int'(window_tick) == WINDOW_CYCLES - 1);
  assign window_result    = (state == S_RUN) && window_seen && (int'(window_tick) == RESULT_TICK);
  assign window_clean     = count_ok && phase_good[~lane] && !phase_bad[~lane];
  assign locking          = window_result && window_clean &&
                            int'(clean_count) >= CLEAN_WINDOWS - 1;
  assign window_tick_next = window_tick + 5'd1;
  assign lane_next        = window_done ? ~lane : lane;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      window_tick <= '0;
      div_start   <= '0;
      lane        <= 1'b0;
      window_seen <= 1'b0;
      count_ok    <= 1'b0;
      phase_gate  <= '0;
      phase_clear <= '0;
    end else if (!running) begin
      window_tick <= '0;
      div_start   <= div_seen;
      lane        <= 1'b0;
      window_seen <= 1'b0;
      count_ok    <= 1'b0;
      phase_gate  <= '0;
      phase_clear <= '1;
    end else begin
      window_tick <= window_tick_next;
      lane        <= lane_next;
      if (window_done) begin
        div_start   <= div_seen;
        window_seen <= 1'b1;
        count_ok    <= (div_edges >= 6'd31) && (div_edges <= 6'd33);
      end
      for (int i = 0; i < 2; i++) begin
        phase_gate[i]  <= (1'(i) == lane_next) || (int'(window_tick_next) == WINDOW_CYCLES - 1);
        phase_clear[i] <= (1'(i) != lane_next) && int'(window_tick_next) >= CLEAR_FIRST &&
                          int'(window_tick_next) <= CLEAR_LAST;
      end
    end

  // ========================================================================================
  // Block controls
  // ========================================================================================
  // Each output is a flop loaded from the next state, so it moves with the sequencer.
  logic [6:0] seq_en;
  logic       seq_presc_rst, seq_cal, seq_pchg;
  logic [1:0] seq_csel;
  logic       seq_count_gate, seq_count_clear;
  logic       presc_rst_next;

  localparam logic [6:0] EN_NONE = 7'b0000000;
  localparam logic [6:0] EN_BIAS = 7'b0000001;
  localparam logic [6:0] EN_RING = 7'b0001111;
  localparam logic [6:0] EN_PUMP = 7'b0011111;
  localparam logic [6:0] EN_PARK = 7'b0000111;
  localparam logic [6:0] EN_ALL  = 7'b1111111;

  // enables are {drv, pfd, cp, presc, buf, vco, bias}
  always_comb begin
    seq_en          = EN_NONE;
    seq_presc_rst   = 1'b1;
    seq_cal         = 1'b0;
    seq_csel        = 2'd1;
    seq_pchg        = 1'b0;
    seq_count_gate  = 1'b0;
    seq_count_clear = 1'b0;

    case (state_next)
      S_START: begin
        seq_en   = EN_RING;
        seq_cal  = 1'b1;
        seq_pchg = 1'b1;
      end
      S_SEARCH: begin
        seq_en          = EN_RING;
        seq_cal         = 1'b1;
        seq_pchg        = 1'b1;
        seq_count_clear = int'(tick_next) >= 1 && int'(tick_next) < SEARCH_SETTLE;
        seq_count_gate  = int'(tick_next) >= SEARCH_SETTLE &&
                          int'(tick_next) < SEARCH_SETTLE + SEARCH_COUNT;
      end
      S_LOW, S_HIGH: begin
        seq_en          = EN_RING;
        seq_cal         = 1'b1;
        seq_csel        = (state_next == S_LOW) ? 2'd0 : 2'd2;
        seq_pchg        = 1'b1;
        seq_count_clear = int'(tick_next) >= (state_next == S_LOW ? 1 : CHORD_READ + 1) &&
                          int'(tick_next) < CHORD_SETTLE;
        seq_count_gate  = int'(tick_next) >= CHORD_SETTLE &&
                          int'(tick_next) < CHORD_SETTLE + CHORD_COUNT;
      end
      S_DIVIDE: begin
        seq_en   = EN_RING;
        seq_cal  = 1'b1;
        seq_pchg = 1'b1;
      end
      S_PRECHARGE, S_WAKE: begin
        seq_en   = EN_PUMP;
        seq_cal  = 1'b1;
        seq_pchg = 1'b1;
      end
      S_ARM: seq_en = EN_ALL;
      S_RUN: begin
        seq_en        = EN_ALL;
        seq_presc_rst = 1'b0;
      end
      S_STANDBY: begin
        seq_en   = EN_BIAS;
        seq_pchg = 1'b1;
      end
      S_FAIL: begin
        seq_en   = EN_PARK;
        seq_pchg = 1'b1;
      end
      default: ;
    endcase
  end

  assign presc_rst_next = r_test_cal_ovr ? r_test_presc_rst : seq_presc_rst;

  // Outputs that reset high are held inverted, so every output flop resets to zero. A
  // zero-initialised simulation (Verilator through d_cosim) then shows the reset values
  // before any clock edge. The inversion costs nothing on the kit's QN-output flops.
  localparam logic [25:0] OUT_RESET = {4'd8, 3'd4, 1'b0, 2'd1, 1'b0, 7'd64, 1'b1, EN_NONE};

  logic [25:0] out_next;
  logic [25:0] out_flops;

  assign out_next = {r_band_ovr ? r_band : band_code_next,
                     r_trim_ovr ? r_trim : trim_code_next,
                     r_test_cal_ovr ? r_test_cal  : seq_cal,
                     r_test_cal_ovr ? r_test_csel : seq_csel,
                     r_test_cal_ovr ? r_test_pchg : seq_pchg,
                     r_vsel_ovr ? r_vsel : tap_next,
                     presc_rst_next,
                     r_test_en_ovr ? r_test_en : seq_en};

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      out_flops   <= '0;
      count_gate  <= 1'b0;
      count_clear <= 1'b0;
    end else begin
      out_flops   <= out_next ^ OUT_RESET;
      count_gate  <= seq_count_gate;
      count_clear <= seq_count_clear;
    end

  assign {band, trim, cal, csel, pchg, vsel, presc_rst,
          en_drv, en_pfd, en_cp, en_presc, en_buf, en_vco, en_bias} = out_flops ^ OUT_RESET;

  // ========================================================================================
  // Crossings into div_clk
  // ========================================================================================
  // Mode and spread settings are copied while the prescaler is held and frozen one cycle
  // before its release. Later spread, step and hold_bottom changes go through a toggle
  // handshake once the prescaler has run for seven cycles. A mode change restarts the
  // search, which holds the prescaler again.
  logic       mode_int, mode_17;
  logic       shadow_spread, shadow_hold;
  logic [9:0] shadow_step;
  logic       config_req, config_ack, config_ack_sync;
  logic [2:0] run_age;
  logic       config_changed;

  assign config_changed = {shadow_spread, shadow_hold, shadow_step} !=
                          {r_spread, r_hold_bottom, r_step};

  pll_sync u_ack_sync (
    .clk(ref_clk), .rst_n(ref_rst_n), .d(config_ack), .q(config_ack_sync)
  );

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      mode_int      <= 1'b0;
      mode_17       <= 1'b0;
      shadow_spread <= 1'b1;
      shadow_hold   <= 1'b0;
      shadow_step   <= 10'd291;
      config_req    <= 1'b0;
      run_age       <= '0;
    end else if (presc_rst && presc_rst_next) begin
      mode_int      <= r_int_mode;
      mode_17       <= r_int_17;
      shadow_spread <= r_spread;
      shadow_hold   <= r_hold_bottom;
      shadow_step   <= r_step;
      config_req    <= 1'b0;
      run_age       <= '0;
    end else if (presc_rst) begin
      run_age <= '0;
    end else if (run_age != 3'd7) begin
      run_age <= run_age + 3'd1;
    end else if (config_changed && config_req == config_ack_sync) begin
      shadow_spread <= r_spread;
      shadow_hold   <= r_hold_bottom;
      shadow_step   <= r_step;
      config_req    <= ~config_req;
    end

  pll_mod u_mod (
    .div_clk(div_clk), .rst_n(rst_n), .presc_rst(presc_rst),
    .int_mode(mode_int), .int_17(mode_17),
    .spread(shadow_spread), .hold_bottom(shadow_hold), .step(shadow_step),
    .config_req(config_req), .config_ack(config_ack),
    .mc(mc), .div_gray(div_gray)
  );

endmodule
