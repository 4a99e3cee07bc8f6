// Frequency counter for band search and the locked count check. The window is timed in reference
// cycles and synchronised into two halves clocked on d200's rising and falling edges, each with
// its own reset and counter, so the sum of the two counts resolves 400 MHz edges (1.56 MHz at the
// oscillator a count). A window edge that lands on a d200 edge moves the sum by one count at most.
// The reference side reads both counts only after each half has seen the window close (a
// four-phase handshake per half).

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
  logic [1:0] seen;
  logic [1:0] active_ref;

  logic       rise_rst_n;
  logic       rise_window;
  logic       rise_active;
  logic [8:0] rise_edges;

  logic [1:0] fall_reset;
  logic       fall_rst_n;
  logic [1:0] fall_window;
  logic       fall_active;
  logic [8:0] fall_edges;

  // rising edges of d200

  sopquint_reset_sync d200_reset (
    .clk(d200),
    .arst_n(d200_arst_n),
    .rst_n(rise_rst_n)
  );

  sopquint_sync window_in (
    .clk(d200),
    .rst_n(rise_rst_n),
    .d(window),
    .q(rise_window)
  );

  always_ff @(posedge d200 or negedge rise_rst_n) begin
    if (!rise_rst_n) begin
      rise_active <= 1'b0;
      rise_edges <= '0;
    end else begin
      rise_active <= rise_window;
      if (rise_window && !rise_active) rise_edges <= 9'd1;
      else if (rise_window && rise_edges != 9'h1ff) rise_edges <= rise_edges + 9'd1;
    end
  end

  // falling edges of d200

  // This half has its own reset synchroniser, so no path runs between the halves and every d200
  // path has a whole period.
  always_ff @(negedge d200 or negedge d200_arst_n) begin
    if (!d200_arst_n) fall_reset <= 2'b00;
    else fall_reset <= {fall_reset[0], 1'b1};
  end

  assign fall_rst_n = fall_reset[1];

  always_ff @(negedge d200 or negedge fall_rst_n) begin
    if (!fall_rst_n) begin
      fall_window <= 2'b00;
      fall_active <= 1'b0;
      fall_edges <= '0;
    end else begin
      fall_window <= {fall_window[0], window};
      fall_active <= fall_window[1];
      if (fall_window[1] && !fall_active) fall_edges <= 9'd1;
      else if (fall_window[1] && fall_edges != 9'h1ff) fall_edges <= fall_edges + 9'd1;
    end
  end

  // reference domain

  sopquint_sync #(.WIDTH(2)) active_out (
    .clk(clk),
    .rst_n(rst_n),
    .d({fall_active, rise_active}),
    .q(active_ref)
  );

  assign busy = (phase != IDLE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      cycles <= '0;
      window <= 1'b0;
      seen <= '0;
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
            seen <= '0;
          end
        end
        OPEN: begin
          seen <= seen | active_ref;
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
          if (seen == 2'b11 && active_ref == 2'b00) begin
            count <= 10'(rise_edges) + 10'(fall_edges);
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
