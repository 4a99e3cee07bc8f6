`timescale 1ns/1fs
// sopquint top as a model: the control logic around the block models, with the SPICE top's
// signal ports. The model parameters come from the file named by +params=.

module sopquint (
  input  logic       ref_clk,
  input  logic       rst_n,

  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  output logic       lock,
  output logic       cal_fault,
  output logic       clk_out_p,
  output logic       clk_out_n
);

  import sopquint_model_pkg::*;

  logic       fb;
  logic       d200;
  logic       lock_wide;
  logic       pk_hi;
  logic       vlow;
  logic       vhigh;
  logic [3:0] band;
  logic [2:0] trim;
  logic [2:0] thr;
  logic [2:0] icp;
  logic       en_bias;
  logic       en_vco;
  logic       en_ilfm;
  logic       en_out;
  logic       hold;
  logic       mode;

  real vctrl;
  real f_osc_hz;
  real clk_out_hz;
  real wp_rad_s;

  initial begin
    string path;
    if ($value$plusargs("params=%s", path)) load(path);
    else fail("sopquint: no +params= file for the block models");
  end

  // full injection, no frequency offset, filter from vmid
  real injection = 1.0;
  real f_offset_hz = 0.0;
  real start_v = 0.0;

  sopquint_logic logic_block (.*);

  sopquint_model analog (.*);

  // clk_out as a square wave at the output buffer's frequency, low while gated
  initial clk_out_p = 1'b0;

  always begin
    wait (clk_out_hz > 0.0);
    #(0.5e9 / clk_out_hz);
    clk_out_p = (clk_out_hz > 0.0) ? !clk_out_p : 1'b0;
  end

  assign clk_out_n = !clk_out_p;

endmodule
