// Control logic of sopquint. Everything runs on ref_clk except the band counter (d200) and the
// reference watchdog (fb). The watchdog's ref_lost gates lock and clk_out without a clock, and
// comes back into the reference domain through a reset-style synchroniser.

module sopquint_logic (
  input  logic       ref_clk,
  input  logic       rst_n,

  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       lock,
  output logic       cal_fault,

  input  logic       fb,
  input  logic       d200,
  input  logic       lock_wide,
  input  logic       pk_hi,
  input  logic       vlow,
  input  logic       vhigh,

  output logic [3:0] band,
  output logic [2:0] trim,
  output logic [2:0] thr,
  output logic [2:0] icp,
  output logic       en_bias,
  output logic       en_vco,
  output logic       en_ilfm,
  output logic       en_out,
  output logic       hold,
  output logic       mode
);

  logic        rst_sync_n;
  logic        ref_toggle;
  logic        ref_lost;
  logic        ref_ok;
  logic [3:0]  flags;
  logic        lock_wide_s;
  logic        pk_hi_s;
  logic        vlow_s;
  logic        vhigh_s;

  logic [1:0]  mode_field;
  logic        auto_recal;
  logic        recal;
  logic [47:0] icp_table;

  logic        monitor_restart;
  logic [6:0]  clean_cycles;
  logic        wide_loss;

  logic        count_start;
  logic        count_busy;
  logic        count_done;
  logic        count_valid;
  logic [9:0]  count;

  logic        trim_start;
  logic        trim_done;
  logic        trim_fault;

  logic        lock_seq;
  logic        out_enable;
  logic        drift_set;
  logic        lock_lost_set;
  logic [3:0]  state_code;
  logic [1:0]  vwin_steps;

  // resets and crossings

  sopquint_reset_sync ref_reset (
    .clk(ref_clk),
    .arst_n(rst_n),
    .rst_n(rst_sync_n)
  );

  always_ff @(posedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) ref_toggle <= 1'b0;
    else ref_toggle <= !ref_toggle;
  end

  sopquint_watchdog watchdog (
    .fb(fb),
    .rst_n(rst_n),
    .ref_toggle(ref_toggle),
    .ref_lost(ref_lost)
  );

  // ref_ok stays low for two reference edges after ref_lost falls, so a short stop is still seen.
  sopquint_reset_sync ref_ok_sync (
    .clk(ref_clk),
    .arst_n(rst_sync_n && !ref_lost),
    .rst_n(ref_ok)
  );

  sopquint_sync #(.WIDTH(4)) flag_sync (
    .clk(ref_clk),
    .rst_n(rst_sync_n),
    .d({lock_wide, pk_hi, vlow, vhigh}),
    .q(flags)
  );

  assign {lock_wide_s, pk_hi_s, vlow_s, vhigh_s} = flags;

  // blocks

  sopquint_regs regs (
    .clk(ref_clk),
    .rst_n(rst_sync_n),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_we(reg_we),
    .reg_rdata(reg_rdata),
    .mode_field(mode_field),
    .auto_recal(auto_recal),
    .recal(recal),
    .icp_table(icp_table),
    .lock(lock),
    .cal_fault(cal_fault),
    .ref_lost(ref_lost),
    .active_mode(mode),
    .drift_set(drift_set),
    .lock_lost_set(lock_lost_set),
    .state(state_code),
    .vwin_steps(vwin_steps),
    .band(band),
    .trim(trim),
    .thr(thr),
    .count(count)
  );

  sopquint_lock_monitor monitor (
    .clk(ref_clk),
    .rst_n(rst_sync_n),
    .restart(monitor_restart),
    .lock_wide(lock_wide_s),
    .clean_cycles(clean_cycles),
    .wide_loss(wide_loss)
  );

  sopquint_band_counter counter (
    .clk(ref_clk),
    .rst_n(rst_sync_n),
    .d200(d200),
    .d200_arst_n(rst_n),
    .start(count_start),
    .busy(count_busy),
    .done(count_done),
    .valid(count_valid),
    .count(count)
  );

  sopquint_trim_search trim_search (
    .clk(ref_clk),
    .rst_n(rst_sync_n),
    .start(trim_start),
    .pk_hi(pk_hi_s),
    .trim(trim),
    .thr(thr),
    .done(trim_done),
    .fault(trim_fault)
  );

  sopquint_sequencer sequencer (
    .clk(ref_clk),
    .rst_n(rst_sync_n),
    .mode_field(mode_field),
    .auto_recal(auto_recal),
    .recal(recal),
    .vlow(vlow_s),
    .vhigh(vhigh_s),
    .ref_ok(ref_ok),
    .clean_cycles(clean_cycles),
    .wide_loss(wide_loss),
    .monitor_restart(monitor_restart),
    .count_start(count_start),
    .count_busy(count_busy),
    .count_done(count_done),
    .count_valid(count_valid),
    .count(count),
    .trim_start(trim_start),
    .trim_done(trim_done),
    .trim_fault(trim_fault),
    .band(band),
    .en_bias(en_bias),
    .en_vco(en_vco),
    .en_ilfm(en_ilfm),
    .hold(hold),
    .mode(mode),
    .out_enable(out_enable),
    .lock(lock_seq),
    .cal_fault(cal_fault),
    .drift_set(drift_set),
    .lock_lost_set(lock_lost_set),
    .state_code(state_code),
    .vwin_steps(vwin_steps)
  );

  // outputs

  assign icp = icp_table[3 * band +: 3];
  assign lock = lock_seq && !ref_lost;
  assign en_out = out_enable && !ref_lost && !(cal_fault && !mode);

endmodule
