// Frequency counter for band search and the locked count check. The window is timed in reference
// cycles, synchronised into the d200 domain and counted there on every d200 edge, so a window
// that opens and closes on an fb edge moves the result by one count at most. The reference side
// reads the count only after the d200 side has seen the window close (a four-phase handshake).

module sopquint_band_counter (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       d200,
  input  logic       d200_arst_n,
  input  logic       start,
  output logic       busy,
  output logic       done,
  output logic       valid,
  output logic [9:0] count
);

  localparam int WINDOW = 128;
  localparam int ACK_WAIT = 32;

  typedef enum logic [1:0] {IDLE, OPEN, CLOSING} phase_t;

  phase_t     phase;
  logic [7:0] cycles;
  logic       window;
  logic       seen;
  logic       active_ref;

  logic       d200_rst_n;
  logic       window_d200;
  logic       active;
  logic [9:0] edges;

  // d200 domain

  sopquint_reset_sync d200_reset (
    .clk(d200),
    .arst_n(d200_arst_n),
    .rst_n(d200_rst_n)
  );

  sopquint_sync window_in (
    .clk(d200),
    .rst_n(d200_rst_n),
    .d(window),
    .q(window_d200)
  );

  always_ff @(posedge d200 or negedge d200_rst_n) begin
    if (!d200_rst_n) begin
      active <= 1'b0;
      edges <= '0;
    end else begin
      active <= window_d200;
      if (window_d200 && !active) edges <= 10'd1;
      else if (window_d200 && edges != 10'h3ff) edges <= edges + 10'd1;
    end
  end

  // reference domain

  sopquint_sync active_out (
    .clk(clk),
    .rst_n(rst_n),
    .d(active),
    .q(active_ref)
  );

  assign busy = (phase != IDLE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      cycles <= '0;
      window <= 1'b0;
      seen <= 1'b0;
      done <= 1'b0;
      valid <= 1'b0;
      count <= '0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE: begin
          if (start) begin
            phase <= OPEN;
            window <= 1'b1;
            cycles <= '0;
            seen <= 1'b0;
          end
        end
        OPEN: begin
          if (active_ref) seen <= 1'b1;
          if (cycles == 8'(WINDOW - 1)) begin
            window <= 1'b0;
            cycles <= '0;
            phase <= CLOSING;
          end else begin
            cycles <= cycles + 8'd1;
          end
        end
        default: begin
          // A d200 that never answered reads as an invalid count rather than a stale one.
          cycles <= cycles + 8'd1;
          if (seen && !active_ref) begin
            count <= edges;
            valid <= 1'b1;
            done <= 1'b1;
            phase <= IDLE;
          end else if (cycles == 8'(ACK_WAIT)) begin
            count <= '0;
            valid <= 1'b0;
            done <= 1'b1;
            phase <= IDLE;
          end
        end
      endcase
    end
  end

endmodule
