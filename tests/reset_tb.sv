// ------------------------------------------------------------------------------------------
// reset_tb.sv : unknown outputs of pll_ctrl after reset
// ------------------------------------------------------------------------------------------
`timescale 1ps/1ps

module reset_tb;

  // ========================================================================================
  // Clocks and a behavioural ring
  // ========================================================================================
  // The ring runs at 4.9875 GHz in band 8 at mid vcal, 6 % a band and 2.5 GHz/V, and div
  // follows the reference 60 ps late whenever the prescaler runs. rst_n starts high, so that
  // every reset below is asserted after time 0 from whatever state the logic holds.
  localparam int REF_HALF = 1667;

  logic       ref_clk = 1'b0, div_clk = 1'b0, cnt_clk = 1'b0;
  logic       rst_n = 1'b1, reg_we = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       clocks_on = 1'b1;

  wire  [3:0] band;
  wire  [2:0] trim;
  wire  [1:0] csel;
  wire  [6:0] vsel;
  wire        mc, cal, pchg, en_bias, en_vco, en_buf, en_presc, presc_rst;
  wire        en_cp, en_pfd, en_drv, lock, cal_fail;

  pll_ctrl dut (.*);

  wire [28:0] outputs = {band, trim, mc, cal, csel, pchg, vsel, en_bias, en_vco, en_buf,
                         en_presc, presc_rst, en_cp, en_pfd, en_drv, lock, cal_fail};

  real ring_v, ring_f;

  always @* begin
    ring_v = cal ? (csel == 2'd0 ? 0.20 : (csel == 2'd1 ? 0.35 : 0.50))
                 : 0.20 + 0.30 * vsel / 127.0;
    ring_f = 4.9875e9 * (1.06 ** (band - 8.0)) + 2.5e9 * (ring_v - 0.35);
  end

  always #REF_HALF if (clocks_on) ref_clk = ~ref_clk;

  always begin
    if (clocks_on && en_vco === 1'b1 && en_presc === 1'b1) #(1.0e12 / ring_f) cnt_clk = ~cnt_clk;
    else #100;
  end

  always @(posedge ref_clk)
    if (presc_rst === 1'b0) begin
      #60   div_clk = 1'b1;
      #1600 div_clk = 1'b0;
    end

  // ========================================================================================
  // Steps
  // ========================================================================================
  int total;
  int scenarios;

  task automatic write_reg(input logic [3:0] addr, input logic [7:0] data);
    @(negedge ref_clk);
    reg_we    = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_we    = 1'b0;
  endtask

  task automatic wait_cycles(input int n);
    repeat (n) @(posedge ref_clk);
  endtask

  function automatic int unknown_bits(input logic [28:0] value);
    int n = 0;
    for (int i = 0; i < 29; i++) if ($isunknown(value[i])) n++;
    return n;
  endfunction

  // Reset lands off the clock grid, is held for five reference periods and released off the
  // grid again. Outputs are counted while it is held and ten periods after its release.
  task automatic reset_and_count(input string name, input int offset_ps);
    int    held, after;
    string from;
    #(offset_ps);
    if ($isunknown(dut.state)) from = "unknown";
    else                       from = dut.state.name();
    rst_n = 1'b0;
    #(5 * 2 * REF_HALF);
    held = unknown_bits(outputs);
    #(offset_ps / 3 + 211);
    rst_n = 1'b1;
    #(10 * 2 * REF_HALF);
    after = unknown_bits(outputs);
    $display("scenario %-20s from %-11s %2d unknown output bits in reset, %2d after release",
             name, from, held, after);
    total     += held + after;
    scenarios += 1;
  endtask

  // ========================================================================================
  // Scenarios
  // ========================================================================================
  initial begin
    total     = 0;
    scenarios = 0;

    // power-up, every flop unknown
    reset_and_count("power-up", 1234);

    // every register written away from its reset value
    write_reg(4'h1, 8'h8f);
    write_reg(4'h2, 8'h81);
    write_reg(4'h3, 8'h5a);
    write_reg(4'h4, 8'h02);
    write_reg(4'h5, 8'h9b);
    write_reg(4'h6, 8'hff);
    write_reg(4'h7, 8'h9e);
    write_reg(4'h0, 8'h3c);
    reset_and_count("after writes", 777);

    // inside the band search's count gate
    write_reg(4'h0, 8'h03);
    wait_cycles(48);
    reset_and_count("mid search", 913);

    // inside the low count
    write_reg(4'h0, 8'h03);
    wait_cycles(150);
    reset_and_count("mid chord count", 1501);

    // running at integer 17, div and mc toggling
    write_reg(4'h0, 8'h19);
    wait_cycles(600);
    reset_and_count("run at integer 17", 2001);

    // in standby, inside a refresh
    write_reg(4'h0, 8'h03);
    wait_cycles(500);
    write_reg(4'h0, 8'h07);
    wait_cycles(100);
    reset_and_count("standby refresh", 333);

    // test overrides release the prescaler while the sequencer runs
    write_reg(4'h0, 8'h03);
    write_reg(4'h6, 8'hff);
    write_reg(4'h7, 8'h86);
    write_reg(4'h1, 8'h85);
    write_reg(4'h2, 8'h87);
    write_reg(4'h5, 8'hff);
    wait_cycles(20);
    reset_and_count("test overrides", 1111);

    // clocks stopped while reset is held
    write_reg(4'h0, 8'h03);
    wait_cycles(120);
    clocks_on = 1'b0;
    reset_and_count("clocks stopped", 1700);
    clocks_on = 1'b1;

    $display("scenarios run: %0d of 8", scenarios);
    if (scenarios == 8) $display("reset_unknowns = %0d", total);
    $finish;
  end

endmodule
