`timescale 1ns/1fs
// Output buffer: the ILO path in x5 mode, the oscillator in fallback, nothing when disabled

module sopquint_outbuf_model (
  input  logic en,
  input  logic mode,
  input  real  f_osc_hz,
  input  real  ilfm_hz,
  input  real  ilfm_amp_v,
  output real  clk_out_hz
);

  always @(en or mode or f_osc_hz or ilfm_hz or ilfm_amp_v) begin
    if (!en) clk_out_hz = 0.0;
    else if (mode) clk_out_hz = f_osc_hz;
    else clk_out_hz = (ilfm_amp_v > 0.0) ? ilfm_hz : 0.0;
  end

endmodule
