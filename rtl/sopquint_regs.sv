// Register block and icp table, written and read in the reference domain

module sopquint_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,

  output logic [1:0]  mode_field,
  output logic        auto_recal,
  output logic        recal,
  output logic [47:0] icp_table,

  input  logic        lock,
  input  logic        cal_fault,
  input  logic        ref_lost,
  input  logic        active_mode,
  input  logic        drift_set,
  input  logic        lock_lost_set,
  input  logic [3:0]  state,
  input  logic [1:0]  vwin_steps,
  input  logic [3:0]  band,
  input  logic [2:0]  trim,
  input  logic [2:0]  thr,
  input  logic [9:0]  count
);

  localparam logic [3:0] ADDR_CONTROL = 4'h0;
  localparam logic [3:0] ADDR_STATUS = 4'h1;
  localparam logic [3:0] ADDR_STATE = 4'h2;
  localparam logic [3:0] ADDR_BAND = 4'h3;
  localparam logic [3:0] ADDR_TRIM = 4'h4;
  localparam logic [3:0] ADDR_COUNT_LOW = 4'h5;
  localparam logic [3:0] ADDR_COUNT_HIGH = 4'h6;

  logic drift;
  logic mode_refused;
  logic lock_lost;
  logic write_control;
  logic write_status;

  logic [2:0] icp_index;

  assign icp_index = reg_addr[2:0];
  assign write_control = reg_we && (reg_addr == ADDR_CONTROL);
  assign write_status = reg_we && (reg_addr == ADDR_STATUS);

  // control and sticky status
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode_field <= 2'd0;
      auto_recal <= 1'b1;
      recal <= 1'b0;
      drift <= 1'b0;
      mode_refused <= 1'b0;
      lock_lost <= 1'b0;
    end else begin
      recal <= write_control && reg_wdata[3];
      if (write_control) begin
        mode_field <= reg_wdata[1:0];
        auto_recal <= reg_wdata[2];
      end

      // Codes 2 (tripler) and 3 read back but never reach the sequencer.
      if (write_control && reg_wdata[1]) mode_refused <= 1'b1;
      else if (write_status && reg_wdata[3]) mode_refused <= 1'b0;

      if (drift_set) drift <= 1'b1;
      else if (write_status && reg_wdata[2]) drift <= 1'b0;

      if (lock_lost_set) lock_lost <= 1'b1;
      else if (write_status && reg_wdata[5]) lock_lost <= 1'b0;
    end
  end

  // icp table, two bands an address from 0x8, reset from the generated table
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      icp_table <= sopquint_icp_reset::ICP_RESET;
    end else if (reg_we && reg_addr[3]) begin
      icp_table[6 * icp_index +: 6] <= {reg_wdata[6:4], reg_wdata[2:0]};
    end
  end

  // read data
  logic [5:0] icp_pair;
  logic [1:0] count_high;
  logic [7:0] count_low;

  assign icp_pair = icp_table[6 * icp_index +: 6];
  assign count_high = count[9:8];
  assign count_low = count[7:0];

  logic [7:0] status_rdata;

  always_comb begin
    case (reg_addr)
      ADDR_CONTROL: status_rdata = {5'd0, auto_recal, mode_field};
      ADDR_STATUS: status_rdata = {1'b0, active_mode, lock_lost, ref_lost, mode_refused, drift, cal_fault, lock};
      ADDR_STATE: status_rdata = {2'd0, vwin_steps, state};
      ADDR_BAND: status_rdata = {4'd0, band};
      ADDR_TRIM: status_rdata = {1'b0, thr, 1'b0, trim};
      ADDR_COUNT_LOW: status_rdata = count_low;
      ADDR_COUNT_HIGH: status_rdata = {6'd0, count_high};
      default: status_rdata = '0;
    endcase
  end

  assign reg_rdata = reg_addr[3] ? {1'b0, icp_pair[5:3], 1'b0, icp_pair[2:0]} : status_rdata;

endmodule
