// ------------------------------------------------------------------------------------------
// pll_mod.sv : spread triangle, accumulator and div edge count
// ------------------------------------------------------------------------------------------

module pll_mod (
  input  logic       div_clk,
  input  logic       rst_n,
  input  logic       presc_rst,
  input  logic       int_mode,
  input  logic       int_17,
  input  logic       spread,
  input  logic       hold_bottom,
  input  logic [9:0] step,
  input  logic       config_req,
  output logic       config_ack,
  output logic       mc,
  output logic [5:0] div_gray
);

  // ----------------------------------------------------------------------------------------
  // constants
  // ----------------------------------------------------------------------------------------
  // frac at the triangle's top is round(2/3 * 2^24)
  localparam logic [23:0] FRAC_TOP  = 24'd11184811;
  localparam logic [12:0] HALF_LAST = 13'd4799;

  // ========================================================================================
  // Reset and configuration
  // ========================================================================================
  // The modulator is held while the prescaler is, and div_clk is stopped then, so the
  // release needs no synchroniser. Its first edge comes at least one ring cycle after release.
  // int_mode and int_17 only change while the prescaler is held and are read directly. The
  // first edge after release reads spread, hold_bottom and step directly too, because they
  // are also frozen then. Later changes come through a toggle handshake.
  //
  // Every flop of this domain resets to zero and takes its first values from the inputs at
  // the first edge. The reset can be held from power-up without a falling edge, and a
  // zero-initialised simulation then starts in the reset state.
  logic        mod_rst_n;
  logic        started;
  logic        req_seen;
  logic        req_sync;
  logic        spread_work, hold_work;
  logic [9:0]  step_work;
  logic        spread_now, hold_now;
  logic [9:0]  step_now;

  assign mod_rst_n = rst_n & ~presc_rst;

  pll_sync u_req_sync (
    .clk(div_clk), .rst_n(mod_rst_n), .d(config_req), .q(req_sync)
  );

  always_ff @(posedge div_clk or negedge mod_rst_n)
    if (!mod_rst_n) started <= 1'b0;
    else            started <= 1'b1;

  always_ff @(posedge div_clk or negedge mod_rst_n)
    if (!mod_rst_n) begin
      spread_work <= 1'b0;
      hold_work   <= 1'b0;
      step_work   <= '0;
      req_seen    <= 1'b0;
    end else if (!started || req_sync != req_seen) begin
      spread_work <= spread;
      hold_work   <= hold_bottom;
      step_work   <= step;
      req_seen    <= req_sync;
    end

  assign config_ack = req_seen;
  assign spread_now = started ? spread_work : spread;
  assign hold_now   = started ? hold_work   : hold_bottom;
  assign step_now   = started ? step_work   : step;

  // ========================================================================================
  // Triangle and accumulator
  // ========================================================================================
  // The step is taken only at the triangle's top and held for the whole period, so a step
  // written while spreading cannot leave the triangle off its top. The bottom is
  // top - 4800 * step, with 4800 = 4096 + 512 + 128 + 64.
  logic [23:0] frac;
  logic [23:0] frac_held;
  logic [23:0] frac_now;
  logic [23:0] frac_bottom;
  logic [23:0] acc;
  logic [24:0] acc_sum;
  logic [12:0] half_count;
  logic        going_up;
  logic [9:0]  step_held;
  logic [9:0]  step_use;
  logic        at_top;

  assign frac_bottom = FRAC_TOP - ({14'd0, step_now} << 12) - ({14'd0, step_now} << 9)
                                - ({14'd0, step_now} << 7)  - ({14'd0, step_now} << 6);
  assign frac_held   = started ? frac : FRAC_TOP;
  assign frac_now    = hold_now ? frac_bottom : (spread_now ? frac_held : FRAC_TOP);
  assign acc_sum     = {1'b0, acc} + {1'b0, frac_now};
  assign at_top      = (half_count == '0) & ~going_up;
  assign step_use    = at_top ? step_now : step_held;

  always_ff @(posedge div_clk or negedge mod_rst_n)
    if (!mod_rst_n) begin
      frac       <= '0;
      acc        <= '0;
      half_count <= '0;
      going_up   <= 1'b0;
      step_held  <= '0;
    end else if (int_mode) begin
      frac       <= FRAC_TOP;
      acc        <= '0;
      half_count <= '0;
      going_up   <= 1'b0;
    end else begin
      acc <= acc_sum[23:0];
      if (hold_now) begin
        frac       <= frac_bottom;
        half_count <= '0;
        going_up   <= 1'b1;
        step_held  <= step_now;
      end else if (!spread_now) begin
        frac       <= FRAC_TOP;
        half_count <= '0;
        going_up   <= 1'b0;
        step_held  <= step_now;
      end else begin
        frac       <= going_up ? frac_held + {14'd0, step_use} : frac_held - {14'd0, step_use};
        half_count <= (half_count == HALF_LAST) ? '0 : half_count + 13'd1;
        step_held  <= step_use;
        if (half_count == HALF_LAST) going_up <= ~going_up;
      end
    end

  // ----------------------------------------------------------------------------------------
  // modulus control
  // ----------------------------------------------------------------------------------------
  // mc leaves reset at the mode's value, so integer 17 divides by 17 from the first div edge.
  // The flop holds mc relative to mc_start, a copy of int_mode & int_17 that only changes
  // while the prescaler is held. The gate after the flop has one static input while div_clk
  // runs, so it cannot glitch, and unlike an asynchronous load it follows a mode written
  // while held.
  logic mc_start;
  logic mc_state;

  assign mc_start = int_mode & int_17;
  assign mc       = mc_state ^ mc_start;

  always_ff @(posedge div_clk or negedge mod_rst_n)
    if (!mod_rst_n)    mc_state <= 1'b0;
    else if (int_mode) mc_state <= int_17 ^ mc_start;
    else               mc_state <= acc_sum[24] ^ mc_start;

  // ========================================================================================
  // div edge count
  // ========================================================================================
  logic [5:0] div_count;
  logic [5:0] div_next;

  assign div_next = div_count + 6'd1;

  always_ff @(posedge div_clk or negedge mod_rst_n)
    if (!mod_rst_n) begin
      div_count <= '0;
      div_gray  <= '0;
    end else begin
      div_count <= div_next;
      div_gray  <= div_next ^ (div_next >> 1);
    end

endmodule
