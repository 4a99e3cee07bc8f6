// Start-up and calibration sequencer. After reset it enables the bias, holds vctrl at vmid and
// runs a binary band search with a fifth window on the neighbour of the result, then releases
// the loop, steps the band towards the centre of the vwin window at most twice, runs the trim
// search in x5 mode and asserts lock after 64 clean lock-window cycles. While locked it watches
// the lock window, the fb count, vwin and the reference watchdog, and handles mode changes.

module sopquint_sequencer (
  input  logic       clk,
  input  logic       rst_n,

  input  logic [1:0] mode_field,
  input  logic       auto_recal,
  input  logic       recal,

  input  logic       vlow,
  input  logic       vhigh,
  input  logic       ref_ok,

  input  logic [6:0] clean_cycles,
  input  logic       wide_loss,
  output logic       monitor_restart,

  output logic       count_start,
  input  logic       count_busy,
  input  logic       count_done,
  input  logic       count_valid,
  input  logic [9:0] count,

  output logic       trim_start,
  input  logic       trim_done,
  input  logic       trim_fault,

  output logic [3:0] band,
  output logic       en_bias,
  output logic       en_vco,
  output logic       en_ilfm,
  output logic       hold,
  output logic       mode,
  output logic       out_enable,
  output logic       lock,
  output logic       cal_fault,
  output logic       drift_set,
  output logic       lock_lost_set,
  output logic [3:0] state_code,
  output logic [1:0] vwin_steps
);

  localparam int BIAS_CYCLES = 100;
  localparam int SETTLE_CYCLES = 20;
  localparam int ACQUIRE_CYCLES = 200;
  localparam int ACQUIRE_CLEAN = 32;
  localparam int LOCK_CLEAN = 64;
  localparam int CLEAN_TIMEOUT = 2047;
  localparam int VWIN_STEPS = 2;
  // Both d200 edges are counted, so eight times the reference reads 512 and two fb cycles are 8.
  localparam logic [9:0] TARGET = 10'd512;
  localparam logic [9:0] COUNT_LIMIT = 10'd8;
  localparam int VWIN_PERSIST = 16;

  typedef enum logic [3:0] {
    BIAS        = 4'd0,
    BAND_START  = 4'd1,
    BAND_SETTLE = 4'd2,
    BAND_COUNT  = 4'd3,
    ACQUIRE     = 4'd4,
    ACQUIRE_RUN = 4'd5,
    TRIM        = 4'd6,
    LOCK_WAIT   = 4'd7,
    LOCKED      = 4'd8,
    FAULT       = 4'd9
  } state_t;

  state_t     state;
  logic [10:0] timer;
  logic [2:0] step;
  logic [3:0] result;
  logic       kept;
  logic [9:0] count_kept;
  logic [9:0] count_rejected;

  logic       mode_valid;
  logic       mode_change;
  logic [9:0] count_error;
  logic [9:0] candidate_error;
  logic [9:0] neighbour_error;
  logic       loss;
  logic       fast;
  logic [3:0] next;
  logic [4:0] low_cycles;
  logic [4:0] high_cycles;
  logic       low_held;
  logic       high_held;

  function automatic logic [9:0] distance(input logic [9:0] value);
    distance = (value > TARGET) ? value - TARGET : TARGET - value;
  endfunction

  assign state_code = state;
  assign mode_valid = !mode_field[1];
  assign mode_change = mode_valid && (mode_field[0] != mode);
  assign count_error = distance(count);
  assign candidate_error = distance(kept ? count_kept : count_rejected);
  assign neighbour_error = count_error;
  assign low_held = (low_cycles == 5'(VWIN_PERSIST));
  assign high_held = (high_cycles == 5'(VWIN_PERSIST));
  assign fast = count_valid && count > TARGET;
  assign next = fast ? band : result;
  assign loss = !ref_ok || wide_loss || (count_done && (!count_valid || count_error > COUNT_LIMIT));

  // vwin flags count only when they persist, so a pump pulse on vctrl is never read as drift
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low_cycles <= '0;
      high_cycles <= '0;
    end else begin
      if (!vlow || hold) low_cycles <= '0;
      else if (!low_held) low_cycles <= low_cycles + 5'd1;
      if (!vhigh || hold) high_cycles <= '0;
      else if (!high_held) high_cycles <= high_cycles + 5'd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= BIAS;
      timer <= '0;
      step <= '0;
      result <= '0;
      kept <= 1'b0;
      count_kept <= '0;
      count_rejected <= '0;
      band <= 4'd8;
      en_bias <= 1'b0;
      en_vco <= 1'b0;
      en_ilfm <= 1'b0;
      hold <= 1'b1;
      mode <= 1'b0;
      out_enable <= 1'b0;
      lock <= 1'b0;
      cal_fault <= 1'b0;
      vwin_steps <= '0;
      monitor_restart <= 1'b0;
      count_start <= 1'b0;
      trim_start <= 1'b0;
      drift_set <= 1'b0;
      lock_lost_set <= 1'b0;
    end else begin
      monitor_restart <= 1'b0;
      count_start <= 1'b0;
      trim_start <= 1'b0;
      drift_set <= 1'b0;
      lock_lost_set <= 1'b0;
      timer <= timer + 11'd1;

      if (recal && state != BIAS) begin
        lock <= 1'b0;
        out_enable <= 1'b0;
        state <= BAND_START;
      end else begin
        case (state)
          BIAS: begin
            en_bias <= 1'b1;
            if (timer == 11'(BIAS_CYCLES - 1)) state <= BAND_START;
          end

          // binary search, higher codes are slower
          BAND_START: begin
            en_vco <= 1'b1;
            hold <= 1'b1;
            band <= 4'd8;
            result <= '0;
            kept <= 1'b0;
            step <= '0;
            vwin_steps <= '0;
            timer <= '0;
            state <= BAND_SETTLE;
          end

          BAND_SETTLE: begin
            // A window left running from the locked state must finish before a new one.
            if (timer >= 11'(SETTLE_CYCLES - 1) && !count_busy && !count_start) begin
              count_start <= 1'b1;
              state <= BAND_COUNT;
            end
          end

          BAND_COUNT: begin
            if (count_done) begin
              timer <= '0;
              state <= BAND_SETTLE;
              if (step < 3'd4) begin
                if (fast) begin
                  kept <= 1'b1;
                  count_kept <= count;
                end else begin
                  count_rejected <= count;
                end
                result <= next;
                step <= step + 3'd1;
                if (step != 3'd3) begin
                  band <= next | (4'd4 >> step);
                end else if (fast || kept) begin
                  band <= (next == 4'd15) ? 4'd14 : next + 4'd1;
                end else begin
                  // Nothing was fast, so the last trial was code 1 and code 0 is measured.
                  band <= 4'd0;
                end
              end else begin
                // fifth window: keep the nearer of the result and its neighbour
                if (neighbour_error >= candidate_error) band <= kept ? result : 4'd1;
                hold <= 1'b0;
                state <= ACQUIRE;
              end
            end
          end

          // loop released, band stepped towards the centre of vwin
          ACQUIRE: begin
            if (timer == 11'(ACQUIRE_CYCLES - 1)) begin
              timer <= '0;
              if ((low_held || high_held) && vwin_steps != 2'(VWIN_STEPS)) begin
                vwin_steps <= vwin_steps + 2'd1;
                if (low_held && band != 4'd15) band <= band + 4'd1;
                if (high_held && band != 4'd0) band <= band - 4'd1;
              end else begin
                monitor_restart <= 1'b1;
                state <= ACQUIRE_RUN;
              end
            end
          end

          // The monitor clears its count on the edge after a restart, so the count is not read
          // while the restart is still pending.
          ACQUIRE_RUN: begin
            if (!monitor_restart && clean_cycles >= 7'(ACQUIRE_CLEAN)) begin
              timer <= '0;
              monitor_restart <= 1'b1;
              if (mode_valid) mode <= mode_field[0];
              if (mode_valid ? !mode_field[0] : !mode) begin
                cal_fault <= 1'b0;
                en_ilfm <= 1'b1;
                trim_start <= 1'b1;
                state <= TRIM;
              end else begin
                en_ilfm <= 1'b0;
                state <= LOCK_WAIT;
              end
            end else if (timer == 11'(CLEAN_TIMEOUT)) begin
              state <= BAND_START;
            end
          end

          TRIM: begin
            if (trim_done) begin
              timer <= '0;
              monitor_restart <= 1'b1;
              if (trim_fault) begin
                cal_fault <= 1'b1;
                en_ilfm <= 1'b0;
                state <= FAULT;
              end else begin
                state <= LOCK_WAIT;
              end
            end
          end

          LOCK_WAIT: begin
            if (mode_change) begin
              timer <= '0;
              mode <= mode_field[0];
              if (!mode_field[0]) begin
                cal_fault <= 1'b0;
                en_ilfm <= 1'b1;
                trim_start <= 1'b1;
                state <= TRIM;
              end else begin
                en_ilfm <= 1'b0;
                monitor_restart <= 1'b1;
              end
            end else if (!ref_ok) begin
              if (auto_recal) state <= BAND_START;
              timer <= '0;
              monitor_restart <= 1'b1;
            end else if (!monitor_restart && clean_cycles >= 7'(LOCK_CLEAN)) begin
              lock <= 1'b1;
              out_enable <= 1'b1;
              state <= LOCKED;
            end else if (timer == 11'(CLEAN_TIMEOUT)) begin
              state <= BAND_START;
            end
          end

          LOCKED: begin
            if (!count_busy && !count_start) count_start <= 1'b1;
            if (mode_change) begin
              lock <= 1'b0;
              out_enable <= 1'b0;
              timer <= '0;
              mode <= mode_field[0];
              if (!mode_field[0]) begin
                cal_fault <= 1'b0;
                en_ilfm <= 1'b1;
                trim_start <= 1'b1;
                state <= TRIM;
              end else begin
                en_ilfm <= 1'b0;
                monitor_restart <= 1'b1;
                state <= LOCK_WAIT;
              end
            end else if (loss) begin
              lock <= 1'b0;
              out_enable <= 1'b0;
              lock_lost_set <= 1'b1;
              timer <= '0;
              monitor_restart <= 1'b1;
              state <= LOCK_WAIT;
              if (auto_recal) state <= BAND_START;
            end else if (low_held || high_held) begin
              drift_set <= 1'b1;
              if (auto_recal) begin
                lock <= 1'b0;
                out_enable <= 1'b0;
                state <= BAND_START;
              end
            end
          end

          // calibration fault: wait for fallback mode or a recalibration
          FAULT: begin
            if (mode_change) begin
              timer <= '0;
              mode <= mode_field[0];
              if (!mode_field[0]) begin
                cal_fault <= 1'b0;
                en_ilfm <= 1'b1;
                trim_start <= 1'b1;
                state <= TRIM;
              end else begin
                monitor_restart <= 1'b1;
                state <= LOCK_WAIT;
              end
            end
          end

          default: state <= BIAS;
        endcase
      end
    end
  end

endmodule
