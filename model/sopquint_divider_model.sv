`timescale 1ns/1fs
// Divide-by-8: d200 from the first static stage and fb from the second, both after div_delay_s

module sopquint_divider_model (
  input  logic osc,
  input  logic en,
  output logic d200,
  output logic fb
);

  import sopquint_model_pkg::*;

  logic [2:0] phase;

  initial begin
    phase = 3'd7;
    d200 = 1'b0;
    fb = 1'b0;
  end

  always @(posedge osc or negedge en) begin
    if (!en) begin
      phase = 3'd7;
      d200 <= 1'b0;
      fb <= 1'b0;
    end else begin
      phase = phase + 3'd1;
      d200 <= #(div_delay_s * 1e9) !phase[1];
      fb <= #(div_delay_s * 1e9) !phase[2];
    end
  end

endmodule
