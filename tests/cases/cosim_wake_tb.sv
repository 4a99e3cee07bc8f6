`timescale 1ps / 1ps

// The co-simulation wrapper started two clean cycles short of lock, with the reference
// starting late, as the loop bench wakes it.

module cosim_wake_tb;

  logic ref_clk = 1'b0;
  logic fb = 1'b0;
  logic d200 = 1'b0;
  logic lock_wide = 1'b0;
  logic pk_hi = 1'b0;
  logic vlow = 1'b0;
  logic vhigh = 1'b0;
  logic band0, band1, band2, band3, trim0, trim1, trim2, thr0, thr1, thr2, icp0, icp1, icp2;
  logic en_bias, en_vco, en_ilfm, en_out, hold, mode, lock, cal_fault;
  logic reference_on = 1'b0;
  time  first_edge = 0;
  time  lock_rose = 0;
  time  out_rose = 0;

  sopquint_cosim #(.BAND(5), .TRIM(6), .THR(2), .ICP(3), .FALLBACK(0), .LOCK_SHORT(2)) dut (.*);

  always #5000 if (reference_on) ref_clk = !ref_clk;
  always @(posedge ref_clk) if (first_edge == 0) first_edge = $time;
  always @(posedge lock) if (lock_rose == 0) lock_rose = $time;
  always @(posedge en_out) if (out_rose == 0) out_rose = $time;

  // fb is d200 divided by two, 700 ps behind the reference once it runs
  initial begin
    #700;
    forever begin
      #2500 d200 = !d200;
      if (d200) fb = !fb;
    end
  end

  initial begin
    #2;
    $display("start lock=%b en_out=%b", lock, en_out);
    #40000;
    $display("asleep lock=%b en_out=%b", lock, en_out);
    reference_on = 1'b1;
    #200000;
    $display("woken first=%0d lock=%0d out=%0d", first_edge, lock_rose, out_rose);
    $finish;
  end

endmodule
