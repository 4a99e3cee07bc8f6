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

  sopquint dut (.*);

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

  // One access a reference cycle: address and data set on the falling edge, a write taken on
  // the next rising edge, read data taken just after the falling edge.
  task automatic reg_access(input logic [3:0] address, input logic [7:0] data, input bit write,
                            output logic [7:0] read);
    @(negedge ref_clk);
    {reg_addr, reg_wdata, reg_we} = {address, data, write};
    #0.1 read = reg_rdata;
    @(negedge ref_clk) reg_we = 1'b0;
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

  // clk_out edges over 1 us, against the mode's range in MHz
  task automatic check_output(input string label, input real low, input real high);
    int first;
    first = out_edges;
    #1000.0;
    $display("%s: clk_out %0d MHz", label, out_edges - first);
    check(out_edges - first >= low && out_edges - first <= high, {label, ": clk_out frequency"});
  endtask

  initial begin
    logic [7:0] data;

    // power-up: reset held over a few reference cycles, then released
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    release_ns = now_ns();
    check(clk_out_p === 1'b0 && !lock, "clk_out or lock active before calibration");

    // x5 from the reset values
    wait_lock("x5");
    check(!cal_fault, "x5: calibration fault");
    reg_access(STATUS, 8'h00, 1'b0, data);
    check(data[0] && !data[6], "x5: status does not read lock in x5 mode");
    reg_access(BAND, 8'h00, 1'b0, data);
    $display("x5: band %0d", data[3:0]);
    check_output("x5", 3900.0, 4100.0);

    // fallback with auto_recal kept, then x5 again
    reg_access(CONTROL, 8'h05, 1'b1, data);
    gated("fallback");
    wait_lock("fallback");
    reg_access(STATUS, 8'h00, 1'b0, data);
    check(data[0] && data[6], "fallback: status does not read lock in fallback mode");
    check_output("fallback", 792.0, 808.0);

    reg_access(CONTROL, 8'h04, 1'b1, data);
    gated("x5 again");
    wait_lock("x5 again");
    check_output("x5 again", 3900.0, 4100.0);

    failures = failures + sopquint_model_pkg::errors;
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
