// ------------------------------------------------------------------------------------------
// pll_count.sv : ring frequency counter and phase windows on cnt_clk
// ------------------------------------------------------------------------------------------

module pll_count #(
  parameter int W           = 11,
  parameter int PHASE_LIMIT = 1
) (
  input  logic         cnt_clk,
  input  logic         rst_n,
  input  logic         ref_clk,
  input  logic         div_clk,
  input  logic         count_gate,
  input  logic         count_clear,
  input  logic [1:0]   phase_gate,
  input  logic [1:0]   phase_clear,
  output logic [W-1:0] count,
  output logic [1:0]   phase_good,
  output logic [1:0]   phase_bad
);

  // ========================================================================================
  // Frequency counter
  // ========================================================================================
  // The clear comes from a ref_clk flop and acts asynchronously. It is only raised and
  // released while the gate is closed, when neither stage can change, so its release needs
  // no synchroniser.
  logic         count_run;
  logic         count_rst_n;
  logic         toggle;
  logic [W-2:0] upper;

  assign count_rst_n = rst_n & ~count_clear;

  pll_sync u_count_gate (
    .clk(cnt_clk), .rst_n(rst_n), .d(count_gate), .q(count_run)
  );

  // toggle first stage at cnt_clk
  always_ff @(posedge cnt_clk or negedge count_rst_n)
    if (!count_rst_n)   toggle <= 1'b0;
    else if (count_run) toggle <= ~toggle;

  // upper stages at half rate
  always_ff @(negedge toggle or negedge count_rst_n)
    if (!count_rst_n) upper <= '0;
    else              upper <= upper + 1'b1;

  assign count = {upper, toggle};

  // ========================================================================================
  // Phase windows
  // ========================================================================================
  // ref_clk and div_clk are sampled as data. Each reference edge after the first in a gate
  // must have a div edge within PHASE_LIMIT cnt_clk cycles on either side of it. The first
  // reference edge only arms the check, because the history before the gate is unknown. Two
  // lanes take turns, so that one checks a window while the other's flags are read and
  // cleared, and every reference edge is checked.
  localparam logic [2:0] LIMIT = 3'(PHASE_LIMIT);

  logic [2:0] ref_samples;
  logic [2:0] div_samples;
  logic       ref_rise;
  logic       div_rise;
  logic [2:0] since_div;

  // edge samplers, the first flop of each is the synchroniser
  always_ff @(posedge cnt_clk or negedge rst_n)
    if (!rst_n) begin
      ref_samples <= '0;
      div_samples <= '0;
      since_div   <= 3'd7;
    end else begin
      ref_samples <= {ref_samples[1:0], ref_clk};
      div_samples <= {div_samples[1:0], div_clk};
      since_div   <= div_rise ? 3'd0 : (since_div == 3'd7 ? 3'd7 : since_div + 3'd1);
    end

  assign ref_rise = ref_samples[1] & ~ref_samples[2];
  assign div_rise = div_samples[1] & ~div_samples[2];

  for (genvar g = 0; g < 2; g++) begin : g_lane
    logic       run;
    logic       lane_rst_n;
    logic       armed;
    logic       pending;
    logic [2:0] since_ref;
    logic       good;
    logic       bad;

    assign lane_rst_n    = rst_n & ~phase_clear[g];
    assign phase_good[g] = good;
    assign phase_bad[g]  = bad;

    pll_sync u_gate (
      .clk(cnt_clk), .rst_n(rst_n), .d(phase_gate[g]), .q(run)
    );

    // edge pairing
    always_ff @(posedge cnt_clk or negedge lane_rst_n)
      if (!lane_rst_n) begin
        armed     <= 1'b0;
        pending   <= 1'b0;
        since_ref <= 3'd0;
        good      <= 1'b0;
        bad       <= 1'b0;
      end else if (run) begin
        if (ref_rise) begin
          armed <= 1'b1;
          if (pending) bad <= 1'b1;
          if (!armed)
            pending <= 1'b0;
          else if (div_rise || since_div < LIMIT) begin
            good    <= 1'b1;
            pending <= 1'b0;
          end else begin
            pending   <= 1'b1;
            since_ref <= 3'd1;
          end
        end else if (pending) begin
          if (div_rise) begin
            if (since_ref <= LIMIT) good <= 1'b1;
            else                    bad  <= 1'b1;
            pending <= 1'b0;
          end else if (since_ref >= LIMIT) begin
            bad     <= 1'b1;
            pending <= 1'b0;
          end else begin
            since_ref <= since_ref + 3'd1;
          end
        end
      end
  end

endmodule
