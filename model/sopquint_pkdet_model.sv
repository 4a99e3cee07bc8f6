`timescale 1ns/1fs
// Peak detector: clocked comparison of the tank amplitude against a held best peak

module sopquint_pkdet_model (
  input  logic       clk,
  input  logic       en,
  input  logic [2:0] thr,
  input  real        amp_v,
  output logic       pk_hi
);

  import sopquint_model_pkg::*;

  // The local bias comes up this long after en rises, and pk_hi stays low until then.
  localparam real START_S = 100e-9;

  // pk_thr_v[0] is the floor and pk_thr_v[1] the margin over the held amplitude, both as tank
  // amplitudes. The other entries are not read.
  real held_v;
  real level_v;
  real en_time;
  real now;

  initial begin
    pk_hi = 1'b0;
    held_v = 0.0;
    en_time = 0.0;
  end

  always @(posedge en) en_time = $realtime;

  // hold: cleared to the floor, or loaded with the current peak
  always @(thr or amp_v) begin
    if (thr[1]) held_v = -1.0;
    else if (thr[0]) held_v = amp_v;
  end

  always @(posedge clk) begin
    if (!en) pk_hi <= 1'b0;
    else begin
      now = $realtime;
      level_v = (held_v < 0.0) ? pk_thr_v[0] : held_v + pk_thr_v[1];
      pk_hi <= ((now - en_time) * 1e-9 >= START_S) && (amp_v > level_v);
    end
  end

endmodule
