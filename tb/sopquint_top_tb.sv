`timescale 1ns/1fs
// The model top through its own ports: x5 lock from reset, then fallback and back by register

module sopquint_top_tb;

  localparam real PERIOD_NS = 10.0;
  localparam real LOCK_LIMIT_US = 60.0;
  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] STATUS = 4'h1;
  localparam logic [3:0] BAND = 4'h3;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic       lock;
  logic       cal_fault;
  logic       clk_out_p;
  logic       clk_out_n;

  int failures = 0;
  real release_ns;

  sopquint dut (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_we(reg_we),
    .reg_rdata(reg_rdata),
    .lock(lock),
    .cal_fault(cal_fault),
    .clk_out_p(clk_out_p),
    .clk_out_n(clk_out_n)
  );

  always #(PERIOD_NS / 2) ref_clk = !ref_clk;

  // clk_out edges, counted over a window
  int out_edges = 0;
  always @(posedge clk_out_p) out_edges = out_edges + 1;

  function automatic real now_ns();
    real now;
    now = $realtime;
    return now;
  endfunction

  function automatic void check(input bit condition, input string what);
    if (!condition) begin
      failures = failures + 1;
      $display("error: %s at %0.1f ns", what, $realtime);
    end
  endfunction

  task automatic reg_write(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  task automatic reg_read(input logic [3:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    #0.1;
    data = reg_rdata;
  endtask

  task automatic wait_lock(input string label);
    real limit;
    limit = now_ns() + LOCK_LIMIT_US * 1e3;
    while (!lock && now_ns() < limit) #(PERIOD_NS);
    check(lock, {label, ": no lock"});
    $display("%s: lock at %0.2f us after reset release", label, (now_ns() - release_ns) * 1e-3);
  endtask

  // A mode change gates clk_out until the new mode has held 64 clean cycles.
  task automatic gated(input string label);
    int first;
    #(3 * PERIOD_NS);
    first = out_edges;
    #(10 * PERIOD_NS);
    check(out_edges == first, {label, ": clk_out not gated after the mode change"});
    while (out_edges == first && now_ns() < release_ns + 1e6) #(PERIOD_NS);
    $display("%s: clk_out back at %0.2f us after reset release", label, (now_ns() - release_ns) * 1e-3);
  endtask

  // clk_out frequency in MHz over 1 us
  task automatic out_mhz(output real mhz);
    int first;
    first = out_edges;
    #1000.0;
    mhz = real'(out_edges - first);
  endtask

  initial begin
    logic [7:0] data;
    real mhz;

    // power-up: reset held over a few reference cycles, then released
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    release_ns = now_ns();
    check(clk_out_p === 1'b0 && !lock, "clk_out or lock active before calibration");

    // x5 from the reset values
    wait_lock("x5");
    check(!cal_fault, "x5: calibration fault");
    reg_read(STATUS, data);
    check(data[0] && !data[6], "x5: status does not read lock in x5 mode");
    reg_read(BAND, data);
    $display("x5: band %0d", data[3:0]);
    out_mhz(mhz);
    $display("x5: clk_out %0.0f MHz", mhz);
    check(mhz >= 3900.0 && mhz <= 4100.0, "x5: clk_out outside 3.90 to 4.10 GHz");

    // fallback, auto_recal kept
    reg_write(CONTROL, 8'h05);
    gated("fallback");
    wait_lock("fallback");
    reg_read(STATUS, data);
    check(data[0] && data[6], "fallback: status does not read lock in fallback mode");
    out_mhz(mhz);
    $display("fallback: clk_out %0.0f MHz", mhz);
    check(mhz >= 792.0 && mhz <= 808.0, "fallback: clk_out is not 800 MHz");

    // back to x5
    reg_write(CONTROL, 8'h04);
    gated("x5 again");
    wait_lock("x5 again");
    out_mhz(mhz);
    check(mhz >= 3900.0 && mhz <= 4100.0, "x5 again: clk_out outside 3.90 to 4.10 GHz");

    failures = failures + sopquint_model_pkg::errors;
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
