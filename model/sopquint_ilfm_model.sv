`timescale 1ns/1fs
// Injection-locked multiplier: tank amplitude for each trim code and the phase transfer's corner

module sopquint_ilfm_model (
  input  logic       en,
  input  logic [2:0] trim,
  input  logic       osc,
  input  real        injection,
  output real        amp_v,
  output real        fout_hz,
  output real        wp_rad_s
);

  import sopquint_model_pkg::*;

  localparam real PI = 3.14159265358979;

  real last_rise;
  real period_out;
  real period;
  real f_inj;
  real f_tank;
  real detune;
  int  edges;
  real now;

  initial begin
    amp_v = 0.0;
    fout_hz = 0.0;
    wp_rad_s = 0.0;
    last_rise = -1.0;
    period_out = 0.0;
    edges = 0;
  end

  // Updated once every eight oscillator cycles, which is far faster than wp and the detector.
  // The output follows five times the oscillator's phase through a first-order lag at wp.
  always @(posedge osc) begin
    edges = edges + 1;
    if (edges == 8) begin
      edges = 0;
      now = $realtime;
      period = (now * 1e-9 - last_rise) / 8.0;
      last_rise = now * 1e-9;
      if (period > 0.0 && period < 10e-9) begin
        f_inj = 5.0 / period;
        f_tank = trim_f_hz[trim];
        detune = 2.0 * ilo_q * (f_inj - f_tank) / f_tank;
        wp_rad_s = (2.0 * PI * f_tank / (2.0 * ilo_q)) * ilo_eta / (1.0 + ilo_eta);
        if (period_out <= 0.0) period_out = period / 5.0;
        else period_out = period_out + (1.0 - $exp(-8.0 * wp_rad_s * period)) * (period / 5.0 - period_out);
        amp_v = en ? pk_amp_v * injection / $sqrt(1.0 + detune * detune) : 0.0;
        fout_hz = (en && injection > 0.0) ? 1.0 / period_out : 0.0;
      end
    end
  end

  always @(negedge en) begin
    last_rise = -1.0;
    edges = 0;
    amp_v = 0.0;
    fout_hz = 0.0;
  end

endmodule
