// Lock-window history: the run of clean cycles and the wide cycles among the last 16

module sopquint_lock_monitor (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       lock_wide,
  output logic [6:0] clean_cycles,
  output logic       wide_loss
);

  localparam int LOSS_LIMIT = 4;

  logic [15:0] history;
  // The count of wide cycles in history is kept in step with it, because adding up all 16 bits
  // every cycle missed the slow corner's setup time.
  logic [4:0]  wide_cycles;

  assign wide_loss = (wide_cycles >= 5'(LOSS_LIMIT));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      wide_cycles <= '0;
      clean_cycles <= '0;
    end else if (restart) begin
      history <= '0;
      wide_cycles <= '0;
      clean_cycles <= '0;
    end else begin
      history <= {history[14:0], lock_wide};
      wide_cycles <= wide_cycles + 5'(lock_wide) - 5'(history[15]);
      if (lock_wide) clean_cycles <= '0;
      else if (clean_cycles != 7'h7f) clean_cycles <= clean_cycles + 7'd1;
    end
  end

endmodule
