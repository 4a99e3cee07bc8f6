`timescale 1ns/1fs
// Analog block models of sopquint around the control logic's nets, with code and lock assertions

module sopquint_model (
  input  logic       ref_clk,

  input  logic [3:0] band,
  input  logic [2:0] trim,
  input  logic [2:0] thr,
  input  logic [2:0] icp,
  input  logic       en_bias,
  input  logic       en_vco,
  input  logic       en_ilfm,
  input  logic       en_out,
  input  logic       hold,
  input  logic       mode,
  input  logic       lock,

  output logic       fb,
  output logic       d200,
  output logic       lock_wide,
  output logic       pk_hi,
  output logic       vlow,
  output logic       vhigh,

  input  real        injection,
  input  real        f_offset_hz,
  input  real        start_v,
  output real        vctrl,
  output real        f_osc_hz,
  output real        clk_out_hz,
  output real        wp_rad_s
);

  import sopquint_model_pkg::*;

  // Lock may stay asserted this long after the loop has left lock, while the logic detects it.
  localparam int LOSS_GRACE_CYCLES = 300;
  localparam real FREQUENCY_TOLERANCE = 0.01;
  localparam real REF_STOP_GRACE_S = 200e-9;

  logic up;
  logic dn;
  logic osc;
  logic running;
  real  i_up;
  real  i_dn;
  real  vtune;
  real  vvar;
  real  ilfm_amp_v;
  real  ilfm_hz;
  real  ref_period;
  real  ref_last;
  int   off_cycles;
  real  now;
  real  fb_now;
  logic [19:0] codes;

  assign running = en_bias && en_vco;

  sopquint_pfd_cp_model pfd_cp (
    .ref_clk(ref_clk),
    .fb(fb),
    .icp(icp),
    .hold(hold),
    .up(up),
    .dn(dn),
    .lock_wide(lock_wide),
    .i_up(i_up),
    .i_dn(i_dn)
  );

  sopquint_filter_model filter (
    .i_up(i_up),
    .i_dn(i_dn),
    .hold(hold),
    .osc(osc),
    .start_v(start_v),
    .vctrl(vctrl),
    .vtune(vtune),
    .vvar(vvar)
  );

  sopquint_vwin_model vwin (
    .en(running),
    .vctrl(vctrl),
    .vlow(vlow),
    .vhigh(vhigh)
  );

  sopquint_vco_model vco (
    .en(running),
    .band(band),
    .vvar(vvar),
    .f_offset_hz(f_offset_hz),
    .osc(osc),
    .f_hz(f_osc_hz)
  );

  sopquint_divider_model divider (
    .osc(osc),
    .en(running),
    .d200(d200),
    .fb(fb)
  );

  sopquint_ilfm_model ilfm (
    .en(en_ilfm && running),
    .trim(trim),
    .osc(osc),
    .injection(injection),
    .amp_v(ilfm_amp_v),
    .fout_hz(ilfm_hz),
    .wp_rad_s(wp_rad_s)
  );

  sopquint_pkdet_model pkdet (
    .clk(ref_clk),
    .en(en_ilfm),
    .thr(thr),
    .amp_v(ilfm_amp_v),
    .pk_hi(pk_hi)
  );

  sopquint_outbuf_model outbuf (
    .en(en_out),
    .mode(mode),
    .f_osc_hz(f_osc_hz),
    .ilfm_hz(ilfm_hz),
    .ilfm_amp_v(ilfm_amp_v),
    .clk_out_hz(clk_out_hz)
  );

  // code assertions, sampled away from the reference edge
  always @(negedge ref_clk) begin
    if (loaded) begin
      codes = {band, trim, thr, icp, en_bias, en_vco, en_ilfm, en_out, hold, mode, lock};
      if ((^codes) === 1'bx) fail($sformatf("unknown code or enable at the analog blocks (%b)", codes));
      if (en_ilfm && (thr[2] || thr[1:0] == 2'b11)) fail("peak detector loaded and cleared at once, or thr[2] set");
      if (mode && en_ilfm) fail("ILFM enabled in fallback mode");
      if (lock && hold) fail("lock asserted with vctrl held");
      if (lock && !en_vco) fail("lock asserted with the oscillator off");
      if (en_out && !lock) fail("clk_out enabled without lock");
    end
  end

  // lock assertions
  initial begin
    ref_period = 0.0;
    ref_last = -1.0;
    off_cycles = 0;
  end

  always @(posedge ref_clk) begin
    now = $realtime;
    if (ref_last >= 0.0) ref_period = now * 1e-9 - ref_last;
    ref_last = now * 1e-9;
    if (lock && ref_period > 0.0) begin
      real error;
      error = f_osc_hz * ref_period / 8.0 - 1.0;
      if (error > FREQUENCY_TOLERANCE || error < -FREQUENCY_TOLERANCE) off_cycles = off_cycles + 1;
      else off_cycles = 0;
      if (off_cycles == LOSS_GRACE_CYCLES) fail("lock asserted while the oscillator is off frequency");
    end else begin
      off_cycles = 0;
    end
  end

  always @(posedge fb) begin
    fb_now = $realtime;
    if (lock && ref_last >= 0.0 && (fb_now * 1e-9 - ref_last) > REF_STOP_GRACE_S)
      fail("lock asserted with the reference stopped");
  end

endmodule
