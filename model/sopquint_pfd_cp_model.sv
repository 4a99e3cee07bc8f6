`timescale 1ns/1fs
// Phase-frequency detector, lock window and charge pump

module sopquint_pfd_cp_model (
  input  logic       ref_clk,
  input  logic       fb,
  input  logic [2:0] icp,
  input  logic       hold,
  output logic       up,
  output logic       dn,
  output logic       lock_wide,
  output real        i_up,
  output real        i_dn
);

  import sopquint_model_pkg::*;

  real up_time;
  real dn_time;
  real first;
  real reset_time;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    lock_wide = 1'b0;
    i_up = 0.0;
    i_dn = 0.0;
    up_time = 0.0;
    dn_time = 0.0;
  end

  // The static offset is applied as a delay on the leading input of the detector.
  always @(posedge ref_clk) begin
    if (pfd_offset_s > 0.0) #(pfd_offset_s * 1e9);
    if (!up && !hold) begin
      up = 1'b1;
      up_time = $realtime;
    end
  end

  always @(posedge fb) begin
    if (pfd_offset_s < 0.0) #(-pfd_offset_s * 1e9);
    if (!dn && !hold) begin
      dn = 1'b1;
      dn_time = $realtime;
    end
  end

  // hold keeps both flip-flops in reset, as in the transistor detector
  always @(posedge hold) begin
    up = 1'b0;
    dn = 1'b0;
  end

  // reset and lock window
  always @(posedge up or posedge dn) begin
    if (up && dn) begin
      #(pfd_reset_s * 1e9);
      first = (up_time < dn_time) ? up_time : dn_time;
      reset_time = $realtime;
      lock_wide = (reset_time - first) * 1e-9 > lock_window_s;
      up = 1'b0;
      dn = 1'b0;
    end
  end

  // pump sources, compliance applied by the filter
  always @(up or dn or icp) begin
    i_up = up ? icp_a[icp] * (1.0 + 0.5 * cp_mismatch) : 0.0;
    i_dn = dn ? icp_a[icp] * (1.0 - 0.5 * cp_mismatch) : 0.0;
  end

endmodule
