`timescale 1ns/1fs
// LC oscillator: each band's frequency at vmid and its gain, tuned from the varactor bias node

module sopquint_vco_model (
  input  logic       en,
  input  logic [3:0] band,
  input  real        vvar,
  input  real        f_offset_hz,
  output logic       osc,
  output real        f_hz
);

  import sopquint_model_pkg::*;

  localparam real F_FLOOR_HZ = 100e6;

  real frequency;

  initial begin
    osc = 1'b0;
    f_hz = 0.0;
  end

  always begin
    wait (loaded && en);
    frequency = band_f_hz[band] + band_kvco_hz_v[band] * (vvar - vmid_v) + f_offset_hz;
    if (frequency < F_FLOOR_HZ) frequency = F_FLOOR_HZ;
    if (!osc) f_hz = frequency;
    #(0.5e9 / frequency);
    osc = en ? !osc : 1'b0;
    if (!en) f_hz = 0.0;
  end

endmodule
