`timescale 1ps / 1ps

// Control logic for ngspice d_cosim (Icarus), from reset with rst_n taken from the deck, as a
// system powers it up. Three reference cycles after the release it writes the control register
// with MODE_WRITE (0x05 for fallback, 0x04 for x5), and it brings out the sequencer state and the
// band counter's result for the run's record. Those outputs drive nothing analog.
//
// As in sopquint_cosim.sv, each output set in INVERTED (bit 0 is band0, in port order) leaves
// here inverted and is inverted back in the deck, so the operating point sees the reset levels.

module sopquint_calibrate #(
  parameter logic [7:0] MODE_WRITE = 8'h05,
  parameter logic [35:0] INVERTED = '0
) (
  input  logic rst_n,
  input  logic ref_clk,
  input  logic fb,
  input  logic d200,
  input  logic lock_wide,
  input  logic pk_hi,
  input  logic vlow,
  input  logic vhigh,

  output logic band0,
  output logic band1,
  output logic band2,
  output logic band3,
  output logic trim0,
  output logic trim1,
  output logic trim2,
  output logic thr0,
  output logic thr1,
  output logic thr2,
  output logic icp0,
  output logic icp1,
  output logic icp2,
  output logic en_bias,
  output logic en_vco,
  output logic en_ilfm,
  output logic en_out,
  output logic hold,
  output logic mode,
  output logic lock,
  output logic cal_fault,
  output logic state0,
  output logic state1,
  output logic state2,
  output logic state3,
  output logic count0,
  output logic count1,
  output logic count2,
  output logic count3,
  output logic count4,
  output logic count5,
  output logic count6,
  output logic count7,
  output logic count8,
  output logic count9,
  output logic count_valid
);

  logic       reset_n;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_we;
  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic [2:0] trim;
  logic [2:0] thr;
  logic [2:0] icp;
  logic       lock_out;
  logic       cal_fault_out;
  logic       en_bias_out;
  logic       en_vco_out;
  logic       en_ilfm_out;
  logic       en_out_out;
  logic       hold_out;
  logic       mode_out;

  sopquint_logic logic_top (
    .ref_clk(ref_clk),
    .rst_n(reset_n),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_we(reg_we),
    .reg_rdata(reg_rdata),
    .lock(lock_out),
    .cal_fault(cal_fault_out),
    .fb(fb),
    .d200(d200),
    .lock_wide(lock_wide),
    .pk_hi(pk_hi),
    .vlow(vlow),
    .vhigh(vhigh),
    .band(band),
    .trim(trim),
    .thr(thr),
    .icp(icp),
    .en_bias(en_bias_out),
    .en_vco(en_vco_out),
    .en_ilfm(en_ilfm_out),
    .en_out(en_out_out),
    .hold(hold_out),
    .mode(mode_out)
  );

  assign {count_valid, count9, count8, count7, count6, count5, count4, count3, count2, count1,
          count0, state3, state2, state1, state0,
          cal_fault, lock, mode, hold, en_out, en_ilfm, en_vco, en_bias, icp2, icp1, icp0,
          thr2, thr1, thr0, trim2, trim1, trim0, band3, band2, band1, band0} =
      {logic_top.count_valid, logic_top.count, logic_top.state_code,
       cal_fault_out, lock_out, mode_out, hold_out, en_out_out, en_ilfm_out, en_vco_out,
       en_bias_out, icp, thr, trim, band} ^ INVERTED;

  // reset from the deck
  //
  // The pin has no event before the deck's first time step, so a reset edge is made here at
  // time zero. The zero delay lets every flop reach its event control first. An unknown pin
  // reads as reset.

  initial begin
    reset_n = 1'b1;
    #0 reset_n = 1'b0;
  end

  always @(rst_n) reset_n = (rst_n === 1'b1);

  // mode write, three reference cycles after the release

  initial begin
    reg_addr = 4'h0;
    reg_wdata = 8'h00;
    reg_we = 1'b0;
    wait (reset_n === 1'b0);
    @(posedge reset_n);
    repeat (3) @(posedge ref_clk);
    @(negedge ref_clk);
    reg_wdata = MODE_WRITE;
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  end

endmodule
