`timescale 1ns/1fs
// Peak detector: clocked comparison of the tank amplitude against the thr ladder

module sopquint_pkdet_model (
  input  logic       clk,
  input  logic       en,
  input  logic [2:0] thr,
  input  real        amp_v,
  output logic       pk_hi
);

  import sopquint_model_pkg::*;

  // The threshold node takes this long to settle after thr changes.
  localparam real SETTLE_S = 60e-9;

  real thr_time;
  real now;

  initial begin
    pk_hi = 1'b0;
    thr_time = 0.0;
  end

  always @(thr) thr_time = $realtime;

  always @(posedge clk) begin
    if (!en) pk_hi <= 1'b0;
    else begin
      now = $realtime;
      if ((now - thr_time) * 1e-9 >= SETTLE_S) pk_hi <= (amp_v >= pk_thr_v[thr]);
    end
  end

endmodule
