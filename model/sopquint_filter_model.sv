`timescale 1ns/1fs
// Third-order loop filter with the vtune load and the varactor bias network

module sopquint_filter_model (
  input  real  i_up,
  input  real  i_dn,
  input  logic hold,
  input  logic osc,
  input  real  start_v,
  output real  vctrl,
  output real  vtune,
  output real  vvar
);

  import sopquint_model_pkg::*;

  // Pump sources leave saturation this close to a rail.
  localparam real HEADROOM_V = 0.25;

  // Longest trapezoidal step. Longer gaps are split, so the fast R3 pole cannot ring. While the
  // pump drives, the step is much shorter, because vctrl can reach a rail within a nanosecond
  // and the compliance is taken at the start of each step.
  localparam real STEP_MAX_S = 1e-9;
  localparam real PUMP_STEP_MAX_S = 25e-12;

  // nodes: C1 behind R1, vctrl, vtune, varactor bias
  real v [0:3];
  real cap [0:3];
  real g1;
  real g3;
  real gv;
  real t_last;
  real up_applied;
  real dn_applied;
  bit  ready = 0;

  function automatic real headroom(input real margin);
    if (margin >= HEADROOM_V) return 1.0;
    if (margin <= 0.0) return 0.0;
    return margin / HEADROOM_V;
  endfunction

  task automatic step(input real dt);
    real diag [0:3];
    real off [0:2];
    real rhs [0:3];
    real gv_prod [0:3];
    real factor;
    if (hold) begin
      v[0] = vmid_v;
      v[1] = vmid_v;
    end
    off[0] = -0.5 * g1;
    off[1] = -0.5 * g3;
    off[2] = -0.5 * gv;
    gv_prod[0] = g1 * (v[0] - v[1]);
    gv_prod[1] = g1 * (v[1] - v[0]) + g3 * (v[1] - v[2]);
    gv_prod[2] = g3 * (v[2] - v[1]) + gv * (v[2] - v[3]);
    gv_prod[3] = gv * (v[3] - v[2]);
    diag[0] = cap[0] / dt + 0.5 * g1;
    diag[1] = cap[1] / dt + 0.5 * (g1 + g3);
    diag[2] = cap[2] / dt + 0.5 * (g3 + gv);
    diag[3] = cap[3] / dt + 0.5 * gv;
    for (int k = 0; k < 4; k++) rhs[k] = cap[k] / dt * v[k] - 0.5 * gv_prod[k];

    // Hold keeps the detector in reset, so the pump adds nothing while vctrl and C1 are held.
    rhs[1] = rhs[1] + up_applied * headroom(vdd_v - v[1]) - dn_applied * headroom(v[1]);

    // tridiagonal solve
    for (int k = 1; k < 4; k++) begin
      factor = off[k - 1] / diag[k - 1];
      diag[k] = diag[k] - factor * off[k - 1];
      rhs[k] = rhs[k] - factor * rhs[k - 1];
    end
    v[3] = rhs[3] / diag[3];
    for (int k = 2; k >= 0; k--) v[k] = (rhs[k] - off[k] * v[k + 1]) / diag[k];

    if (hold) begin
      v[0] = vmid_v;
      v[1] = vmid_v;
    end
    if (v[1] < 0.0) v[1] = 0.0;
    if (v[1] > vdd_v) v[1] = vdd_v;
  endtask

  task automatic advance();
    real now;
    real span;
    int pieces;
    bit pumping;
    now = $realtime;
    span = (now - t_last) * 1e-9;
    t_last = now;
    if (!ready || span <= 0.0) return;
    pumping = !hold && (up_applied > 0.0 || dn_applied > 0.0);
    pieces = $rtoi(span / (pumping ? PUMP_STEP_MAX_S : STEP_MAX_S)) + 1;
    for (int n = 0; n < pieces; n++) step(span / pieces);
    vctrl = v[1];
    vtune = v[2];
    vvar = v[3];
  endtask

  initial begin
    vctrl = 0.0;
    vtune = 0.0;
    vvar = 0.0;
    up_applied = 0.0;
    dn_applied = 0.0;
    t_last = 0.0;
    wait (loaded);
    g1 = 1.0 / r1_ohm;
    g3 = 1.0 / r3_ohm;
    gv = 1.0 / rvar_ohm;
    cap[0] = c1_f;
    cap[1] = c2_f;
    cap[2] = c3_f + cvtune_f;
    cap[3] = cvar_f;
    // A positive start_v starts the run in lock, every node at that voltage.
    for (int k = 0; k < 4; k++) v[k] = (start_v > 0.0) ? start_v : vmid_v;
    vctrl = v[1];
    vtune = v[2];
    vvar = v[3];
    t_last = $realtime;
    ready = 1;
  end

  always @(i_up or i_dn) begin
    advance();
    up_applied = i_up;
    dn_applied = i_dn;
  end

  always @(posedge osc or hold) advance();

endmodule
