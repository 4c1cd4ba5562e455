// ------------------------------------------------------------------------------------------
// pll_ctrl_cosim.sv : pll_ctrl with one input and one output vector
// ------------------------------------------------------------------------------------------
// vlnggen reorders ports, so the co-simulation sees one packed vector each way. d_cosim hands
// the first node of a vector to its most significant bit. Synthesis skips the wrapper, so that
// pll_ctrl stays the top of rtl/*.sv.
`ifndef SYNTHESIS
module pll_ctrl_cosim (
  input  logic [16:0] pins_in,
  output logic [28:0] pins_out
);
  logic [7:0] reg_wdata;
  logic [3:0] reg_addr;
  logic       reg_we, cnt_clk, div_clk, ref_clk, rst_n;

  logic [3:0] band;
  logic [2:0] trim;
  logic       mc, cal, pchg;
  logic [1:0] csel;
  logic [6:0] vsel;
  logic       en_bias, en_vco, en_buf, en_presc, presc_rst, en_cp, en_pfd, en_drv;
  logic       lock, cal_fail;

  // input order
  assign {reg_wdata, reg_addr, reg_we, cnt_clk, div_clk, ref_clk, rst_n} = pins_in;

  // output order
  assign pins_out = {band, trim, mc, cal, csel, pchg, vsel,
                     en_bias, en_vco, en_buf, en_presc, presc_rst, en_cp, en_pfd, en_drv,
                     lock, cal_fail};

  pll_ctrl u_ctrl (.*);
endmodule
`endif
