`timescale 1ns/1fs
// Block-model parameters and the model's error count

package sopquint_model_pkg;

  real fref_hz;
  real vdd_v;
  real vmid_v;
  real icp_a [0:7];
  real cp_mismatch;
  real pfd_offset_s;
  real pfd_reset_s;
  real lock_window_s;
  real r1_ohm;
  real c1_f;
  real c2_f;
  real r3_ohm;
  real c3_f;
  real cvtune_f;
  real rvar_ohm;
  real cvar_f;
  real band_f_hz [0:15];
  real band_kvco_hz_v [0:15];
  real div_delay_s;
  real trim_f_hz [0:7];
  real ilo_q;
  real ilo_eta;
  real pk_amp_v;
  real pk_thr_v [0:7];
  real vwin_low_v;
  real vwin_high_v;

  int errors = 0;
  bit loaded = 0;

  function automatic void fail(input string what);
    errors = errors + 1;
    $display("error: %s at %0.3f ns", what, $realtime);
  endfunction

  // One value a line, in the order written by model/params.py, each checked against its name.
  function automatic real next_value(input int fd, input string expected);
    string name;
    real value;
    int fields;
    name = "";
    value = 0.0;
    fields = $fscanf(fd, "%s %g", name, value);
    if (fields != 2 || name != expected) begin
      fail({"parameter file: expected ", expected, ", read ", name});
      return 0.0;
    end
    return value;
  endfunction

  function automatic string indexed(input string name, input int index);
    string text;
    text.itoa(index);
    return {name, "_", text};
  endfunction

  task automatic load(input string path);
    int fd;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      fail({"cannot open parameter file ", path});
      return;
    end
    fref_hz = next_value(fd, "fref_hz");
    vdd_v = next_value(fd, "vdd_v");
    vmid_v = next_value(fd, "vmid_v");
    for (int i = 0; i < 8; i++) icp_a[i] = next_value(fd, indexed("icp_a", i));
    cp_mismatch = next_value(fd, "cp_mismatch");
    pfd_offset_s = next_value(fd, "pfd_offset_s");
    pfd_reset_s = next_value(fd, "pfd_reset_s");
    lock_window_s = next_value(fd, "lock_window_s");
    r1_ohm = next_value(fd, "r1_ohm");
    c1_f = next_value(fd, "c1_f");
    c2_f = next_value(fd, "c2_f");
    r3_ohm = next_value(fd, "r3_ohm");
    c3_f = next_value(fd, "c3_f");
    cvtune_f = next_value(fd, "cvtune_f");
    rvar_ohm = next_value(fd, "rvar_ohm");
    cvar_f = next_value(fd, "cvar_f");
    for (int i = 0; i < 16; i++) band_f_hz[i] = next_value(fd, indexed("band_f_hz", i));
    for (int i = 0; i < 16; i++) band_kvco_hz_v[i] = next_value(fd, indexed("band_kvco_hz_v", i));
    div_delay_s = next_value(fd, "div_delay_s");
    for (int i = 0; i < 8; i++) trim_f_hz[i] = next_value(fd, indexed("trim_f_hz", i));
    ilo_q = next_value(fd, "ilo_q");
    ilo_eta = next_value(fd, "ilo_eta");
    pk_amp_v = next_value(fd, "pk_amp_v");
    for (int i = 0; i < 8; i++) pk_thr_v[i] = next_value(fd, indexed("pk_thr_v", i));
    vwin_low_v = next_value(fd, "vwin_low_v");
    vwin_high_v = next_value(fd, "vwin_high_v");
    $fclose(fd);
    loaded = 1;
  endtask

endpackage
