`timescale 1ns/1fs
// Self-checking testbench: the control logic closed around the block models, one case a run

module sopquint_tb;

  import sopquint_model_pkg::*;

  localparam real LOCK_LIMIT_US = 60.0;

  // register map
  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] STATUS = 4'h1;
  localparam logic [3:0] STATE = 4'h2;
  localparam logic [3:0] BAND = 4'h3;
  localparam logic [3:0] TRIM = 4'h4;
  localparam logic [3:0] COUNT_LOW = 4'h5;
  localparam logic [3:0] COUNT_HIGH = 4'h6;

  // sequencer state after the band search
  localparam logic [3:0] ACQUIRE = 4'd4;

  string case_name;
  string params_path;
  string edges_path;
  int    failures = 0;
  int    unknowns = 0;
  real   fref;
  real   release_time;
  real   lock_us = -1.0;

  // reference source
  logic  ref_clk = 1'b0;
  bit    ref_running = 1'b0;
  real   ref_first_ns = 0.0;
  real   ref_shift_ns = 0.0;
  int    ref_shift_index = -1;
  int    ref_index = 0;

  // logic ports
  logic       rst_n;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic       lock;
  logic       cal_fault;
  logic       fb;
  logic       d200;
  logic       lock_wide;
  logic       pk_hi;
  logic       vlow;
  logic       vhigh;
  logic [3:0] band;
  logic [2:0] trim;
  logic [2:0] thr;
  logic [2:0] icp;
  logic       en_bias;
  logic       en_vco;
  logic       en_ilfm;
  logic       en_out;
  logic       hold;
  logic       mode;

  // codes at the blocks, from the logic or fixed for a phase step
  bit         fixed_codes = 1'b0;
  logic [3:0] fixed_band = '0;
  logic [2:0] fixed_trim = '0;
  logic [2:0] fixed_icp = '0;
  logic       fixed_mode = 1'b0;
  logic       fixed_vco = 1'b0;
  logic [3:0] m_band;
  logic [2:0] m_trim;
  logic [2:0] m_thr;
  logic [2:0] m_icp;
  logic       m_en_bias;
  logic       m_en_vco;
  logic       m_en_ilfm;
  logic       m_en_out;
  logic       m_hold;
  logic       m_mode;
  logic       m_lock;

  real injection = 1.0;
  real hold_skew_hz = 0.0;
  real f_offset_hz = 0.0;
  real start_v = 0.0;
  real vctrl;
  real f_osc_hz;
  real clk_out_hz;
  real wp_rad_s;

  assign m_band = fixed_codes ? fixed_band : band;
  assign m_trim = fixed_codes ? fixed_trim : trim;
  assign m_thr = fixed_codes ? 3'd0 : thr;
  assign m_icp = fixed_codes ? fixed_icp : icp;
  assign m_en_bias = fixed_codes ? 1'b1 : en_bias;
  assign m_en_vco = fixed_codes ? fixed_vco : en_vco;
  assign m_en_ilfm = fixed_codes ? !fixed_mode : en_ilfm;
  assign m_en_out = fixed_codes ? 1'b0 : en_out;
  assign m_hold = fixed_codes ? 1'b0 : hold;
  assign m_mode = fixed_codes ? fixed_mode : mode;
  assign m_lock = fixed_codes ? 1'b0 : lock;

  // The disturbance of the band-off case acts only while vctrl is held.
  real model_offset_hz = 0.0;

  always @(hold or hold_skew_hz or f_offset_hz)
    model_offset_hz = f_offset_hz + (hold ? hold_skew_hz : 0.0);

  sopquint_logic dut (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_we(reg_we),
    .reg_rdata(reg_rdata),
    .lock(lock),
    .cal_fault(cal_fault),
    .fb(fb),
    .d200(d200),
    .lock_wide(lock_wide),
    .pk_hi(pk_hi),
    .vlow(vlow),
    .vhigh(vhigh),
    .band(band),
    .trim(trim),
    .thr(thr),
    .icp(icp),
    .en_bias(en_bias),
    .en_vco(en_vco),
    .en_ilfm(en_ilfm),
    .en_out(en_out),
    .hold(hold),
    .mode(mode)
  );

  sopquint_model model (
    .ref_clk(ref_clk),
    .band(m_band),
    .trim(m_trim),
    .thr(m_thr),
    .icp(m_icp),
    .en_bias(m_en_bias),
    .en_vco(m_en_vco),
    .en_ilfm(m_en_ilfm),
    .en_out(m_en_out),
    .hold(m_hold),
    .mode(m_mode),
    .lock(m_lock),
    .fb(fb),
    .d200(d200),
    .lock_wide(lock_wide),
    .pk_hi(pk_hi),
    .vlow(vlow),
    .vhigh(vhigh),
    .injection(injection),
    .f_offset_hz(model_offset_hz),
    .start_v(start_v),
    .vctrl(vctrl),
    .f_osc_hz(f_osc_hz),
    .clk_out_hz(clk_out_hz),
    .wp_rad_s(wp_rad_s)
  );

  // reference edges at ref_first_ns + k/fref, shifted from edge ref_shift_index on
  initial begin
    wait (loaded);
    forever begin
      real next;
      if (!ref_running) begin
        ref_clk = 1'b0;
        wait (ref_running);
        if (ref_first_ns < now_ns()) ref_first_ns = now_ns() + 0.5e9 / fref;
        ref_index = 0;
      end
      next = ref_first_ns + ref_index * 1e9 / fref;
      if (ref_shift_index >= 0 && ref_index >= ref_shift_index) next = next + ref_shift_ns;
      if (next > now_ns()) #(next - now_ns());
      if (ref_running) begin
        ref_clk = 1'b1;
        ref_index = ref_index + 1;
        #(0.5e9 / fref);
        ref_clk = 1'b0;
      end
    end
  end

  // +verbose prints every change of the sequencer's state
  bit         verbose = 1'b0;
  logic [3:0] last_state = 4'd0;

  always @(posedge ref_clk) begin
    if (verbose && dut.state_code != last_state)
      $display("%0.1f ns: state %0d band %0d trim %0d thr %0d count %0d vctrl %0.3f c1 %0.3f vvar %0.3f f_osc %0.2f MHz",
               $realtime, dut.state_code, band, trim, thr, dut.count, vctrl, model.filter.v[0], model.vvar,
               f_osc_hz * 1e-6);
    last_state = dut.state_code;
  end

  always @(trim or thr) begin
    if (verbose && en_ilfm)
      $display("%0.1f ns: trim %0d thr %0d, before the change pk_hi %b amplitude %0.4f V output %0.4f GHz",
               $realtime, trim, thr, pk_hi, model.ilfm_amp_v, model.ilfm_hz * 1e-9);
  end

  // Inside an expression $realtime is rounded to the time unit by Verilator, so it is read into
  // a variable first.
  function automatic real now_ns();
    real now;
    now = $realtime;
    return now;
  endfunction

  // checks and register access

  function automatic void check(input bit condition, input string what);
    if (!condition) begin
      failures = failures + 1;
      $display("error: %s: %s at %0.1f ns", case_name, what, $realtime);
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

  task automatic run_us(input real span);
    #(span * 1e3);
  endtask

  task automatic wait_lock(input real limit_us, output bit locked);
    real limit;
    limit = now_ns() + limit_us * 1e3;
    while (!lock && now_ns() < limit) #(10.0);
    locked = lock;
  endtask

  // The loop must stay locked this long with no lost-lock flag.
  task automatic hold_lock(input real span_us);
    real limit;
    logic [7:0] status;
    limit = now_ns() + span_us * 1e3;
    while (lock && now_ns() < limit) #(10.0);
    check(lock, "lock dropped while holding");
    reg_read(STATUS, status);
    check(!status[5], "lost-lock flag set while holding");
  endtask

  function automatic bit near(input real value, input real target, input real tolerance);
    return value > target * (1.0 - tolerance) && value < target * (1.0 + tolerance);
  endfunction

  function automatic int nearest_trim(input real frequency);
    int best;
    best = 0;
    for (int code = 1; code < 8; code++)
      if ((trim_f_hz[code] - frequency) ** 2 < (trim_f_hz[best] - frequency) ** 2) best = code;
    return best;
  endfunction

  function automatic int nearest_band(input real frequency);
    int best;
    best = 0;
    for (int code = 1; code < 16; code++)
      if ((band_f_hz[code] - frequency) ** 2 < (band_f_hz[best] - frequency) ** 2) best = code;
    return best;
  endfunction

  task automatic start(input bit fallback);
    ref_running = 1'b1;
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    release_time = now_ns();
    if (verbose) $display("%0.1f ns: reset released", $realtime);

    // the register block leaves reset two reference cycles after rst_n
    repeat (3) @(posedge ref_clk);
    if (fallback) reg_write(CONTROL, 8'h05);
  endtask

  task automatic lock_from_reset(input bit fallback, input string label);
    bit locked;
    start(fallback);
    wait_lock(LOCK_LIMIT_US, locked);
    check(locked, {label, ": no lock"});
    if (locked) begin
      lock_us = (now_ns() - release_time) * 1e-3;
      $display("%s lock after %0.2f us, band %0d trim %0d thr %0d", label, lock_us, band, trim, thr);
    end
    check_output(fallback, label);
  endtask

  task automatic check_output(input bit fallback, input string label);
    #(20.0);
    check(mode == fallback, {label, ": mode"});
    check(en_out, {label, ": clk_out gated"});
    check(en_ilfm == !fallback, {label, ": ILFM enable"});
    check(near(clk_out_hz, (fallback ? 8.0 : 40.0) * fref, 0.01), {label, ": clk_out frequency"});
  endtask

  // cases

  task automatic case_x5_lock();
    logic [7:0] data;
    int expected_trim;
    lock_from_reset(1'b0, "x5");
    expected_trim = nearest_trim(40.0 * fref);
    check(trim == expected_trim, "trim code is not the tank's peak");
    check(band == nearest_band(8.0 * fref), "band is not the nearest one");
    check(!cal_fault, "calibration fault");
    hold_lock(2.0);
    reg_read(COUNT_HIGH, data);
    check(data == 8'd2, "locked count high byte");
    // tripler code: reads back, refused, nothing moves
    reg_write(CONTROL, 8'h06);
    reg_read(CONTROL, data);
    check(data[1:0] == 2'd2, "tripler code does not read back");
    reg_read(STATUS, data);
    check(data[3], "tripler code not flagged as refused");
    check(data[6] == 1'b0, "active mode moved on a refused code");
    hold_lock(2.0);
    check(mode == 1'b0 && en_ilfm, "x5 mode left on a refused code");
  endtask

  task automatic case_fallback_lock();
    lock_from_reset(1'b1, "fallback");
    check(trim == 3'd0, "trim search ran in fallback mode");
    hold_lock(2.0);
  endtask

  task automatic case_cal_fault();
    bit locked;
    real limit;
    injection = 0.05;
    start(1'b0);
    limit = now_ns() + LOCK_LIMIT_US * 1e3;
    while (!cal_fault && !lock && now_ns() < limit) #(10.0);
    $display("calibration fault after %0.2f us", (now_ns() - release_time) * 1e-3);
    run_us(1.0);
    check(!lock, "lock with no valid trim peak");
    check(cal_fault, "cal_fault not set");
    check(!en_out, "clk_out not gated on a calibration fault");
    check(!en_ilfm, "ILFM left on after a calibration fault");
    check(clk_out_hz == 0.0, "clock at the output after a calibration fault");
  endtask

  task automatic case_fault_fallback_x5();
    bit locked;
    case_cal_fault();
    reg_write(CONTROL, 8'h05);
    wait_lock(5.0, locked);
    check(locked, "no lock in fallback after a calibration fault");
    check(cal_fault, "cal_fault cleared by fallback mode");
    check_output(1'b1, "fallback after fault");
    injection = 1.0;
    reg_write(CONTROL, 8'h04);
    repeat (3) @(posedge ref_clk);
    #(1.0);
    check(!cal_fault && en_ilfm, "cal_fault not cleared with the ILFM on at the trim search");
    check(!lock && !en_out, "clk_out not gated during the mode change");
    wait_lock(20.0, locked);
    check(locked, "no lock on the return to x5");
    check_output(1'b0, "x5 after fallback");
    hold_lock(1.0);
  endtask

  task automatic case_loss_relock();
    bit locked;
    logic [7:0] status;
    int first_band;
    real jump_time;
    lock_from_reset(1'b0, "x5");
    first_band = band;
    f_offset_hz = -45e6;
    jump_time = now_ns();
    while (lock && now_ns() < jump_time + 5e3) #(10.0);
    check(!lock, "lock held after the oscillator moved 45 MHz");
    $display("loss of lock %0.2f us after the jump", (now_ns() - jump_time) * 1e-3);
    reg_read(STATUS, status);
    check(status[5], "lost-lock flag not set");
    wait_lock(40.0, locked);
    check(locked, "no relock");
    check(band <= first_band - 3, "band search did not follow the oscillator");
    check_output(1'b0, "relock");
    reg_write(STATUS, 8'h20);
    hold_lock(1.0);
  endtask

  task automatic case_band_off();
    logic [7:0] state;
    int expected;
    expected = nearest_band(8.0 * fref);
    hold_skew_hz = band_f_hz[expected - 1] - band_f_hz[expected];
    lock_from_reset(1'b0, "band off");
    reg_read(STATE, state);
    check(state[5:4] >= 2'd1, "vwin made no band step");
    check(band == expected, "band not recovered through vwin");
    hold_lock(1.0);
  endtask

  // The search runs from reset at 97.5, 100 and 102.5 MHz, with the reference delayed by a
  // twentieth of its period more each time after the oscillator starts. Every band is moved by
  // the same offset, so that the target lies 1.5 MHz either side of the half-step between the
  // two bands around it.
  task automatic case_half_step();
    localparam int PHASES = 20;
    localparam real SIDE_HZ = 1.5e6;
    real references [3];
    real target;
    real middle;
    real limit;
    int faster;
    int expected;
    int other;
    int kept;
    references = '{97.5e6, 100e6, 102.5e6};
    foreach (references[index]) begin
      fref = references[index];
      target = 8.0 * fref;
      faster = 0;
      for (int code = 1; code < 15; code++)
        if (band_f_hz[code] >= target) faster = code;
      middle = 0.5 * (band_f_hz[faster] + band_f_hz[faster + 1]);

      for (int side = 0; side < 2; side++) begin
        f_offset_hz = target - middle + (side == 0 ? -SIDE_HZ : SIDE_HZ);
        expected = faster + side;
        other = faster + 1 - side;
        check(nearest_band(target - f_offset_hz) == expected, "half-step case set up wrongly");
        kept = 0;

        for (int phase = 0; phase < PHASES; phase++) begin
          rst_n = 1'b0;
          ref_running = 1'b0;
          #(100.0);
          ref_first_ns = 0.0;
          ref_shift_index = -1;
          start(1'b0);
          @(posedge en_vco);
          ref_shift_index = ref_index;
          ref_shift_ns = phase * 1e9 / fref / PHASES;

          // Reset follows in the same time step, before the released loop moves vctrl.
          limit = now_ns() + 20e3;
          while (dut.state_code != ACQUIRE && now_ns() < limit) @(dut.state_code or negedge ref_clk);
          check(dut.state_code == ACQUIRE, $sformatf("half step at %0.1f MHz, phase %0d: no end of search",
                                                     fref * 1e-6, phase));
          check(band == expected, $sformatf("half step at %0.1f MHz, target %s, phase %0d: band %0d kept, %0d is nearer",
                                            fref * 1e-6, side == 0 ? "above" : "below", phase, band, expected));
          if (band == expected) kept = kept + 1;
        end
        rst_n = 1'b0;
        $display("half step at %0.1f MHz, target %s: band %0d (%0.2f MHz) kept in %0d of %0d searches, band %0d at %0.2f MHz",
                 fref * 1e-6, side == 0 ? "above" : "below", expected, (band_f_hz[expected] + f_offset_hz) * 1e-6,
                 kept, PHASES, other, (band_f_hz[other] + f_offset_hz) * 1e-6);
      end
    end
  endtask

  task automatic case_stopped_reference();
    bit locked;
    real stop_time;
    lock_from_reset(1'b0, "x5");
    @(negedge ref_clk);
    ref_running = 1'b0;
    stop_time = now_ns();
    // eight fb cycles, the two-flop synchroniser and the last reference cycle
    while (lock && now_ns() < stop_time + 200.0) #(1.0);
    check(!lock, "lock held with the reference stopped");
    check(!en_out, "clk_out not gated with the reference stopped");
    check(now_ns() - stop_time <= 1e9 / fref * 12.0, "watchdog slower than 12 fb cycles");
    $display("stopped reference: lock low %0.1f ns after the last reference edge", now_ns() - stop_time);
    run_us(1.0);
    check(!lock && !en_out, "lock returned without a reference");
    ref_running = 1'b1;
    wait_lock(40.0, locked);
    check(locked, "no relock after the reference returned");
    check_output(1'b0, "after the stop");
    reg_write(STATUS, 8'h20);
    hold_lock(1.0);
  endtask

  task automatic case_edge_windows();
    logic [7:0] low;
    logic [7:0] high;
    int count;
    int fewest;
    int most;
    lock_from_reset(1'b0, "edge windows");
    fewest = 1024;
    most = 0;
    for (int window = 0; window < 8; window++) begin
      repeat (130) @(posedge ref_clk);
      reg_read(COUNT_LOW, low);
      reg_read(COUNT_HIGH, high);
      count = {high[1:0], low};
      if (count < fewest) fewest = count;
      if (count > most) most = count;
    end
    $display("edge windows: counts %0d to %0d", fewest, most);
    check(fewest >= 511 && most <= 513, "locked count outside 512 +/- 1");
    hold_lock(1.0);
  endtask

  task automatic case_end_code();
    lock_from_reset(1'b0, "end code");
    check(trim == 3'd7 || trim == 3'd0, "trim not at an end code");
    check(trim == nearest_trim(40.0 * fref), "trim not at the tank's peak");
    hold_lock(1.0);
  endtask

  // The codes come from the generated table through the bench runner, band 0 first.
  task automatic case_icp_table();
    string expected_text;
    int expected [16];
    logic [7:0] data;
    logic [3:0] last_band;
    int seen;
    string tried;
    real limit;
    if (!$value$plusargs("icp_codes=%s", expected_text) || expected_text.len() != 16) begin
      check(0, "+icp_codes missing or not 16 codes");
      return;
    end
    for (int index = 0; index < 16; index++) begin
      expected[index] = int'(expected_text[index]) - 48;
      check(expected[index] >= 0 && expected[index] < 8, "+icp_codes holds a code outside 0 to 7");
    end
    if (failures != 0) return;

    start(1'b0);
    for (int address = 0; address < 8; address++) begin
      reg_read(4'(8 + address), data);
      check(data[2:0] == 3'(expected[2 * address]), $sformatf("reset icp code of band %0d", 2 * address));
      check(data[6:4] == 3'(expected[2 * address + 1]), $sformatf("reset icp code of band %0d", 2 * address + 1));
    end

    // every band that the search tries drives its own code
    seen = 0;
    last_band = band;
    tried = $sformatf("%0d", band);
    limit = now_ns() + LOCK_LIMIT_US * 1e3;
    while (!lock && now_ns() < limit) begin
      @(negedge ref_clk);
      check(icp == 3'(expected[band]), $sformatf("icp output on band %0d", band));
      if (band != last_band) begin
        seen = seen + 1;
        tried = {tried, $sformatf(" %0d", band)};
      end
      last_band = band;
    end
    check(lock, "no lock");
    check(seen >= 3, "the band search tried fewer than three bands");
    $display("icp table: bands %s in turn, icp %0d on band %0d at lock", tried, icp, band);

    // a written entry reaches the pump at once
    reg_read(4'(8 + band / 2), data);
    reg_write(4'(8 + band / 2), band[0] ? {1'b0, 3'(~expected[band]), data[3:0]} : {data[7:4], 1'b0, 3'(~expected[band])});
    @(negedge ref_clk);
    check(icp == 3'(~expected[band]), "icp output does not follow a written entry");
    reg_write(4'(8 + band / 2), data);
    @(negedge ref_clk);
    check(icp == 3'(expected[band]), "icp output does not return to the table entry");
    hold_lock(1.0);
  endtask

  task automatic case_reset();
    ref_running = 1'b0;
    #(5.0);
    count_unknowns("reset asserted, no clock");
    ref_running = 1'b1;
    repeat (4) @(posedge ref_clk);
    count_unknowns("reset asserted, clock running");
    @(negedge ref_clk);
    rst_n = 1'b1;
    for (int cycle = 0; cycle < 400; cycle++) begin
      @(negedge ref_clk);
      count_unknowns("after reset release");
    end
  endtask

  task automatic count_unknowns(input string when);
    logic [34:0] outputs;
    outputs = {reg_rdata, lock, cal_fault, band, trim, thr, icp, en_bias, en_vco, en_ilfm, en_out,
               hold, mode};
    for (int bit_index = 0; bit_index < 35; bit_index++) begin
      if ($isunknown(outputs[bit_index])) begin
        unknowns = unknowns + 1;
        $display("error: unknown output bit %0d %s at %0.1f ns", bit_index, when, $realtime);
      end
    end
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #0.01;
      if ($isunknown(reg_rdata)) begin
        unknowns = unknowns + 1;
        $display("error: unknown read data at address %0d %s", address, when);
      end
    end
    reg_addr = '0;
  endtask

  // phase step with fixed codes, no logic acting
  task automatic case_step();
    int fd;
    int band_code;
    int icp_code;
    real step_ps;
    real offset;
    real t_osc;
    real first;
    bit fallback;
    if (!$value$plusargs("band=%d", band_code)) check(0, "+band missing");
    if (!$value$plusargs("icp=%d", icp_code)) check(0, "+icp missing");
    if (!$value$plusargs("step_ps=%g", step_ps)) check(0, "+step_ps missing");
    fallback = $test$plusargs("fallback");
    if (failures != 0) return;
    fd = $fopen(edges_path, "w");
    if (fd == 0) begin
      check(0, "cannot write the edge file");
      return;
    end
    fixed_codes = 1'b1;
    fixed_band = 4'(band_code);
    fixed_icp = 3'(icp_code);
    fixed_mode = fallback;
    fixed_trim = 3'(nearest_trim(40.0 * fref));
    start_v = vmid_v + (8.0 * fref - band_f_hz[band_code]) / band_kvco_hz_v[band_code];
    check(start_v > 0.0 && start_v < vdd_v, "no vctrl within the rails locks this band");

    // first fb edge on the first reference edge plus the static offset
    t_osc = 1e9 / (8.0 * fref);
    first = 30.0;
    offset = pfd_offset_s * 1e9;
    ref_shift_index = 10;
    ref_shift_ns = step_ps * 1e-3;
    ref_first_ns = first;
    ref_running = 1'b1;
    #(first + offset - div_delay_s * 1e9 - 0.5 * t_osc);
    fixed_vco = 1'b1;
    fork
      forever @(posedge ref_clk) $fdisplay(fd, "ref %0.6f", $realtime);
      forever @(posedge fb) $fdisplay(fd, "fb %0.6f", $realtime);
    join_none
    wait (ref_index == 50);
    #(0.5e9 / fref);
    $fclose(fd);
  endtask

  // power-on: an edge on rst_n, so every asynchronous reset acts without a clock
  initial #0.5 rst_n = 1'b0;

  initial begin
    if (!$value$plusargs("case=%s", case_name)) case_name = "";
    if (!$value$plusargs("params=%s", params_path)) params_path = "";
    if (!$value$plusargs("edges=%s", edges_path)) edges_path = "edges.txt";
    verbose = $test$plusargs("verbose");
    load(params_path);
    fref = fref_hz;
    if ($value$plusargs("fref=%g", fref)) $display("reference %0.4f MHz", fref * 1e-6);
    if (errors == 0) begin
      if (case_name == "reset") case_reset();
      else if (case_name == "x5_lock") case_x5_lock();
      else if (case_name == "icp_table") case_icp_table();
      else if (case_name == "fallback_lock") case_fallback_lock();
      else if (case_name == "lock_x5") lock_from_reset(1'b0, "x5");
      else if (case_name == "lock_fallback") lock_from_reset(1'b1, "fallback");
      else if (case_name == "cal_fault") case_cal_fault();
      else if (case_name == "fault_fallback_x5") case_fault_fallback_x5();
      else if (case_name == "loss_relock") case_loss_relock();
      else if (case_name == "band_off") case_band_off();
      else if (case_name == "half_step") case_half_step();
      else if (case_name == "stopped_reference") case_stopped_reference();
      else if (case_name == "edge_windows") case_edge_windows();
      else if (case_name == "end_code") case_end_code();
      else if (case_name == "step") case_step();
      else check(0, {"unknown case '", case_name, "'"});
    end
    $display("case %s", case_name);
    if (lock_us >= 0.0) $display("lock_us = %0.3f", lock_us);
    $display("unknowns = %0d", unknowns);
    $display("failures = %0d", failures + errors);
    $finish;
  end

endmodule
