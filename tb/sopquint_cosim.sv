`timescale 1ps / 1ps

// Control logic for ngspice d_cosim (Icarus), started locked with preset codes, or waiting for
// lock LOCK_SHORT clean cycles short of it, with lock and clk_out still off.
// The ports are scalars because d_cosim maps them by position, inputs first.
//
// d_cosim holds every output at 0 until the first time step, so the operating point would see
// the logic switched off. Each output set in INVERTED (bit 0 is band0, in port order) leaves
// here inverted, and the deck inverts it back with an XSPICE inverter, so an output that starts
// high is already high at the operating point and never moves at the start.

module sopquint_cosim #(
  parameter int BAND = 8,
  parameter int TRIM = 3,
  parameter int THR = 0,
  parameter int ICP = 4,
  parameter bit FALLBACK = 0,
  parameter int LOCK_SHORT = 0,
  parameter logic [20:0] INVERTED = '0
) (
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
  output logic cal_fault
);

  logic       rst_n;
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
    .rst_n(rst_n),
    .reg_addr(4'd0),
    .reg_wdata(8'd0),
    .reg_we(1'b0),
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

  assign {cal_fault, lock, mode, hold, en_out, en_ilfm, en_vco, en_bias, icp2, icp1, icp0,
          thr2, thr1, thr0, trim2, trim1, trim0, band3, band2, band1, band0} =
      {cal_fault_out, lock_out, mode_out, hold_out, en_out_out, en_ilfm_out, en_vco_out,
       en_bias_out, icp, thr, trim, band} ^ INVERTED;

  // locked state at time zero
  //
  // The calibration result is forced from the start, so that the operating point already sees
  // the preset codes, and a reset at time zero clears every other flop. One tick later the
  // reset synchronisers are set released, rst_n rises and the forces go. A released variable
  // keeps its forced value until its next clock, so no output moves at that tick.

  initial begin
    force logic_top.regs.mode_field = {1'b0, FALLBACK};
    force logic_top.regs.icp_table = {16{3'(ICP)}};
    force logic_top.sequencer.state = LOCK_SHORT ? logic_top.sequencer.LOCK_WAIT
                                                 : logic_top.sequencer.LOCKED;
    force logic_top.sequencer.band = 4'(BAND);
    force logic_top.sequencer.en_bias = 1'b1;
    force logic_top.sequencer.en_vco = 1'b1;
    force logic_top.sequencer.en_ilfm = !FALLBACK;
    force logic_top.sequencer.hold = 1'b0;
    force logic_top.sequencer.mode = FALLBACK;
    force logic_top.sequencer.out_enable = LOCK_SHORT == 0;
    force logic_top.sequencer.lock = LOCK_SHORT == 0;
    force logic_top.trim_search.trim = 3'(TRIM);
    force logic_top.trim_search.thr = 3'(THR);
    force logic_top.monitor.clean_cycles = LOCK_SHORT ? 7'(logic_top.sequencer.LOCK_CLEAN - LOCK_SHORT)
                                                      : 7'h7f;

    // The zero delay lets every flop reach its event control before the reset edge.
    rst_n = 1'b1;
    #0 rst_n = 1'b0;

    #1;
    force logic_top.ref_reset.meta = 1'b1;
    force logic_top.ref_reset.rst_n = 1'b1;
    force logic_top.ref_ok_sync.meta = 1'b1;
    force logic_top.ref_ok_sync.rst_n = 1'b1;
    force logic_top.watchdog.fb_reset.meta = 1'b1;
    force logic_top.watchdog.fb_reset.rst_n = 1'b1;
    force logic_top.counter.d200_reset.meta = 1'b1;
    force logic_top.counter.d200_reset.rst_n = 1'b1;
    force logic_top.counter.fall_reset = 2'b11;
    rst_n = 1'b1;

    #0;
    release logic_top.ref_reset.meta;
    release logic_top.ref_reset.rst_n;
    release logic_top.ref_ok_sync.meta;
    release logic_top.ref_ok_sync.rst_n;
    release logic_top.watchdog.fb_reset.meta;
    release logic_top.watchdog.fb_reset.rst_n;
    release logic_top.counter.d200_reset.meta;
    release logic_top.counter.d200_reset.rst_n;
    release logic_top.counter.fall_reset;
    release logic_top.regs.mode_field;
    release logic_top.regs.icp_table;
    release logic_top.sequencer.state;
    release logic_top.sequencer.band;
    release logic_top.sequencer.en_bias;
    release logic_top.sequencer.en_vco;
    release logic_top.sequencer.en_ilfm;
    release logic_top.sequencer.hold;
    release logic_top.sequencer.mode;
    release logic_top.sequencer.out_enable;
    release logic_top.sequencer.lock;
    release logic_top.trim_search.trim;
    release logic_top.trim_search.thr;
    release logic_top.monitor.clean_cycles;
  end

endmodule
