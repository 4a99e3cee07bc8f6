`timescale 1ps / 1ps

// sopquint_calibrate from reset: the reset levels, en_bias, the mode write and the start of the
// band search, with an undriven rst_n for the first nanosecond

module calibrate_wrapper_tb;

  parameter logic [7:0] MODE_WRITE = 8'h05;

  logic rst_n;
  logic ref_clk = 1'b0;
  logic [35:0] outputs;
  int bias_edge = -1;
  int edges = 0;

  sopquint_calibrate #(.MODE_WRITE(MODE_WRITE)) dut (
    .rst_n(rst_n), .ref_clk(ref_clk), .fb(1'b0), .d200(1'b0), .lock_wide(1'b0), .pk_hi(1'b0),
    .vlow(1'b0), .vhigh(1'b0),
    .band0(outputs[0]), .band1(outputs[1]), .band2(outputs[2]), .band3(outputs[3]),
    .trim0(outputs[4]), .trim1(outputs[5]), .trim2(outputs[6]),
    .thr0(outputs[7]), .thr1(outputs[8]), .thr2(outputs[9]),
    .icp0(outputs[10]), .icp1(outputs[11]), .icp2(outputs[12]),
    .en_bias(outputs[13]), .en_vco(outputs[14]), .en_ilfm(outputs[15]), .en_out(outputs[16]),
    .hold(outputs[17]), .mode(outputs[18]), .lock(outputs[19]), .cal_fault(outputs[20]),
    .state0(outputs[21]), .state1(outputs[22]), .state2(outputs[23]), .state3(outputs[24]),
    .count0(outputs[25]), .count1(outputs[26]), .count2(outputs[27]), .count3(outputs[28]),
    .count4(outputs[29]), .count5(outputs[30]), .count6(outputs[31]), .count7(outputs[32]),
    .count8(outputs[33]), .count9(outputs[34]), .count_valid(outputs[35])
  );

  always #5000 ref_clk = !ref_clk;

  always @(posedge ref_clk) if (rst_n === 1'b1) edges = edges + 1;
  always @(negedge ref_clk) if (bias_edge < 0 && outputs[13] === 1'b1) bias_edge = edges;

  initial begin
    #1000 rst_n = 1'b0;
    #31000;
    $display("reset outputs=%b", outputs);
    rst_n = 1'b1;
    #200000;
    $display("mode_field=%0d auto_recal=%0d", dut.logic_top.regs.mode_field, dut.logic_top.regs.auto_recal);
    $display("bias edge=%0d", bias_edge);
    #900000;
    $display("state=%0d en_vco=%b hold=%b", {outputs[24:21]}, outputs[14], outputs[17]);
    $finish;
  end

endmodule
