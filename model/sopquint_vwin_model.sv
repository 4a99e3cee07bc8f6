`timescale 1ns/1fs
// Window comparator on vctrl

module sopquint_vwin_model (
  input  logic en,
  input  real  vctrl,
  output logic vlow,
  output logic vhigh
);

  import sopquint_model_pkg::*;

  initial begin
    vlow = 1'b0;
    vhigh = 1'b0;
  end

  always @(vctrl or en) begin
    vlow = en && (vctrl < vwin_low_v);
    vhigh = en && (vctrl > vwin_high_v);
  end

endmodule
