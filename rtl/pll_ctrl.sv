// ------------------------------------------------------------------------------------------
// pll_ctrl.sv : registers, spread modulator and block controls
// ------------------------------------------------------------------------------------------

// ==========================================================================================
// Reset synchroniser
// ==========================================================================================
module pll_rst_sync (
  input  logic clk,
  input  logic arst_n,
  output logic srst_n
);
  logic meta;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) {srst_n, meta} <= 2'b00;
    else         {srst_n, meta} <= {meta, 1'b1};
endmodule

// ==========================================================================================
// Two-flop synchroniser
// ==========================================================================================
module pll_sync #(
  parameter int          W    = 1,
  parameter logic [W-1:0] INIT = '0
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [W-1:0] d,
  output logic [W-1:0] q
);
  logic [W-1:0] meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {q, meta} <= {INIT, INIT};
    else        {q, meta} <= {meta, d};
endmodule

// ==========================================================================================
// Controller top
// ==========================================================================================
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
  output logic [4:0] vsel,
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

  // ----------------------------------------------------------------------------------------
  // register addresses
  // ----------------------------------------------------------------------------------------
  localparam logic [3:0] A_CTRL    = 4'h0;
  localparam logic [3:0] A_BAND    = 4'h1;
  localparam logic [3:0] A_TRIM    = 4'h2;
  localparam logic [3:0] A_STEP_LO = 4'h3;
  localparam logic [3:0] A_STEP_HI = 4'h4;
  localparam logic [3:0] A_CAL     = 4'h5;
  localparam logic [3:0] A_VSEL    = 4'h6;
  localparam logic [3:0] A_EN      = 4'h7;

  // ----------------------------------------------------------------------------------------
  // modulator constants
  // ----------------------------------------------------------------------------------------
  // frac at the triangle's top is round(2/3 * 2^24), the default step round(2^24 / 57600)
  localparam logic [23:0] FRAC_TOP  = 24'd11184811;
  localparam logic [9:0]  STEP_DEF  = 10'd291;
  localparam logic [12:0] HALF_LAST = 13'd4799;

  // ----------------------------------------------------------------------------------------
  // reset release per clock
  // ----------------------------------------------------------------------------------------
  logic ref_rst_n;
  logic div_rst_n;

  pll_rst_sync u_ref_rst (.clk(ref_clk), .arst_n(rst_n), .srst_n(ref_rst_n));
  pll_rst_sync u_div_rst (.clk(div_clk), .arst_n(rst_n), .srst_n(div_rst_n));

  // ----------------------------------------------------------------------------------------
  // register block
  // ----------------------------------------------------------------------------------------
  logic       r_enable, r_spread, r_standby, r_int_mode, r_int_17;
  logic       r_band_ovr, r_trim_ovr;
  logic [3:0] r_band;
  logic [2:0] r_trim;
  logic [9:0] r_step;
  logic       r_cal, r_pchg;
  logic [1:0] r_csel;
  logic [4:0] r_vsel;
  logic [7:0] r_en;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      r_enable   <= 1'b0;
      r_spread   <= 1'b1;
      r_standby  <= 1'b0;
      r_int_mode <= 1'b0;
      r_int_17   <= 1'b0;
      r_band_ovr <= 1'b0;
      r_band     <= 4'd8;
      r_trim_ovr <= 1'b0;
      r_trim     <= 3'd4;
      r_step     <= STEP_DEF;
      r_cal      <= 1'b0;
      r_csel     <= 2'd1;
      r_pchg     <= 1'b0;
      r_vsel     <= 5'd16;
      r_en       <= 8'hff;
    end else if (reg_we) begin
      case (reg_addr)
        A_CTRL:    {r_int_17, r_int_mode, r_standby, r_spread, r_enable} <= reg_wdata[4:0];
        A_BAND:    {r_band_ovr, r_band} <= {reg_wdata[7], reg_wdata[3:0]};
        A_TRIM:    {r_trim_ovr, r_trim} <= {reg_wdata[7], reg_wdata[2:0]};
        A_STEP_LO: r_step[7:0] <= reg_wdata;
        A_STEP_HI: r_step[9:8] <= reg_wdata[1:0];
        A_CAL:     {r_pchg, r_csel, r_cal} <= reg_wdata[3:0];
        A_VSEL:    r_vsel <= reg_wdata[4:0];
        A_EN:      r_en <= reg_wdata;
        default:   ;
      endcase
    end

  // ----------------------------------------------------------------------------------------
  // block controls
  // ----------------------------------------------------------------------------------------
  // Outputs leave through flops so that no decode glitch reaches an analog switch. Standby
  // keeps bias and pfd and precharges the filter while vco, buf, presc, drv and cp stop.
  logic active;

  assign active = r_enable & ~r_standby;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      band      <= 4'd8;
      trim      <= 3'd4;
      cal       <= 1'b0;
      csel      <= 2'd1;
      pchg      <= 1'b0;
      vsel      <= 5'd16;
      en_bias   <= 1'b0;
      en_vco    <= 1'b0;
      en_buf    <= 1'b0;
      en_presc  <= 1'b0;
      presc_rst <= 1'b1;
      en_cp     <= 1'b0;
      en_pfd    <= 1'b0;
      en_drv    <= 1'b0;
    end else begin
      band      <= r_band;
      trim      <= r_trim;
      cal       <= r_cal;
      csel      <= r_csel;
      pchg      <= r_pchg | (r_enable & r_standby);
      vsel      <= r_vsel;
      en_bias   <= r_enable & r_en[0];
      en_vco    <= active   & r_en[1];
      en_buf    <= active   & r_en[2];
      en_presc  <= active   & r_en[3];
      presc_rst <= ~active  | r_en[4];
      en_cp     <= active   & r_en[5];
      en_pfd    <= r_enable & r_en[6];
      en_drv    <= active   & r_en[7];
    end

  // sequencer status
  assign lock     = 1'b0;
  assign cal_fail = 1'b0;

  // ----------------------------------------------------------------------------------------
  // crossings into div_clk
  // ----------------------------------------------------------------------------------------
  // The modulator leaves reset straight from presc_rst, with no synchroniser. div_clk is
  // stopped while the prescaler is held, and its first edge comes at least one ring cycle
  // after release, which is the recovery path that timing must cover. Two synchroniser flops
  // would hold mc low for two div cycles and step the phase by 267 ps at every restart.
  logic       mod_rst_n;
  logic       s_spread, s_int_mode, s_int_17;
  logic [9:0] s_step;

  assign mod_rst_n = rst_n & ~presc_rst;

  pll_sync #(.W(3), .INIT(3'b001)) u_mode_sync (
    .clk(div_clk), .rst_n(div_rst_n),
    .d({r_int_17, r_int_mode, r_spread}), .q({s_int_17, s_int_mode, s_spread})
  );

  pll_sync #(.W(10), .INIT(STEP_DEF)) u_step_sync (
    .clk(div_clk), .rst_n(div_rst_n), .d(r_step), .q(s_step)
  );

  // ----------------------------------------------------------------------------------------
  // triangle and accumulator
  // ----------------------------------------------------------------------------------------
  // The step is taken only at the triangle's top and held for the whole period, so a step
  // written while spreading cannot leave the triangle off its top.
  logic [23:0] frac;
  logic [23:0] acc;
  logic [12:0] half_cnt;
  logic        going_up;
  logic [9:0]  step_q;
  logic        at_top;
  logic [9:0]  step;
  logic [24:0] acc_sum;

  assign at_top  = (half_cnt == '0) & ~going_up;
  assign step    = at_top ? s_step : step_q;
  assign acc_sum = {1'b0, acc} + {1'b0, frac};

  always_ff @(posedge div_clk or negedge mod_rst_n)
    if (!mod_rst_n) begin
      frac     <= FRAC_TOP;
      acc      <= '0;
      half_cnt <= '0;
      going_up <= 1'b0;
      step_q   <= STEP_DEF;
      mc       <= 1'b0;
    end else if (s_int_mode) begin
      frac     <= FRAC_TOP;
      acc      <= '0;
      half_cnt <= '0;
      going_up <= 1'b0;
      mc       <= s_int_17;
    end else begin
      {mc, acc} <= acc_sum;
      step_q    <= step;
      if (!s_spread) begin
        frac     <= FRAC_TOP;
        half_cnt <= '0;
        going_up <= 1'b0;
      end else begin
        frac     <= going_up ? frac + {14'd0, step} : frac - {14'd0, step};
        half_cnt <= (half_cnt == HALF_LAST) ? '0 : half_cnt + 13'd1;
        if (half_cnt == HALF_LAST) going_up <= ~going_up;
      end
    end

endmodule
