// Reference watchdog in the fb domain. The reference domain toggles ref_toggle on every edge,
// and this block counts fb cycles in which the synchronised toggle has not moved. After eight
// such cycles ref_lost is asserted, which clears lock and gates clk_out without a reference edge.

module sopquint_watchdog (
  input  logic fb,
  input  logic rst_n,
  input  logic ref_toggle,
  output logic ref_lost
);

  localparam int LIMIT = 8;

  logic       fb_rst_n;
  logic       toggle_sync;
  logic       toggle_last;
  logic [3:0] quiet_cycles;

  sopquint_reset_sync fb_reset (
    .clk(fb),
    .arst_n(rst_n),
    .rst_n(fb_rst_n)
  );

  sopquint_sync toggle_in (
    .clk(fb),
    .rst_n(fb_rst_n),
    .d(ref_toggle),
    .q(toggle_sync)
  );

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      toggle_last <= 1'b0;
      quiet_cycles <= '0;
      ref_lost <= 1'b0;
    end else begin
      toggle_last <= toggle_sync;
      if (toggle_sync != toggle_last) begin
        quiet_cycles <= '0;
        ref_lost <= 1'b0;
      end else if (quiet_cycles < LIMIT[3:0]) begin
        quiet_cycles <= quiet_cycles + 4'd1;
      end else begin
        ref_lost <= 1'b1;
      end
    end
  end

endmodule
