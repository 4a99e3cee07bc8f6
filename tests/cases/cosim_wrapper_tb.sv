`timescale 1ps / 1ps

// Drives the co-simulation wrapper with an ideal locked loop, then stops the reference.

module cosim_wrapper_tb;

  logic ref_clk = 1'b0;
  logic fb = 1'b0;
  logic d200 = 1'b0;
  logic lock_wide = 1'b0;
  logic pk_hi = 1'b0;
  logic vlow = 1'b0;
  logic vhigh = 1'b0;
  logic band0, band1, band2, band3, trim0, trim1, trim2, thr0, thr1, thr2, icp0, icp1, icp2;
  logic en_bias, en_vco, en_ilfm, en_out, hold, mode, lock, cal_fault;
  logic reference_on = 1'b1;
  time  lock_fell = 0;

  sopquint_cosim #(.BAND(5), .TRIM(6), .THR(2), .ICP(3), .FALLBACK(0)) dut (.*);

  always #5000 if (reference_on) ref_clk = !ref_clk;

  // fb is d200 divided by two, 700 ps behind the reference
  initial begin
    #700;
    forever begin
      #2500 d200 = !d200;
      if (d200) fb = !fb;
    end
  end

  always @(negedge lock) if (lock_fell == 0) lock_fell = $time;

  initial begin
    #2;
    $display("codes band=%0d trim=%0d thr=%0d icp=%0d", {band3, band2, band1, band0},
             {trim2, trim1, trim0}, {thr2, thr1, thr0}, {icp2, icp1, icp0});
    $display("enables bias=%b vco=%b ilfm=%b out=%b hold=%b mode=%b", en_bias, en_vco, en_ilfm,
             en_out, hold, mode);
    $display("start lock=%b cal_fault=%b", lock, cal_fault);
    #3000000;
    $display("locked lock=%b en_out=%b fell=%0d", lock, en_out, lock_fell);
    reference_on = 1'b0;
    #200000;
    $display("stopped lock=%b en_out=%b fell=%0d", lock, en_out, lock_fell);
    $finish;
  end

endmodule
