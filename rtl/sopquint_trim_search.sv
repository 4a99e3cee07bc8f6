// ILO trim search. The search sweeps trim from 0 to 7 and keeps the code whose tank amplitude
// peaks. The peak detector holds the best peak so far: thr[1] clears the hold to the floor,
// pk_hi says whether the current code's peak beats the held one by the detector's margin, and
// after a pass thr[0] loads the current peak into the hold. The last code that passed is the
// result, and a search in which no code passes the floor ends with fault. thr[2] stays low.

module sopquint_trim_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       pk_hi,
  output logic [2:0] trim,
  output logic [2:0] thr,
  output logic       done,
  output logic       fault
);

  // The detector's bias starts with the search, so code 0 dwells longer and keeps the hold
  // cleared over its first CLEAR_END cycles.
  localparam int DWELL = 20;
  localparam int FIRST_DWELL = 40;
  localparam int CLEAR_END = 24;

  // pk_hi is read two synchroniser cycles after the comparator has had 11 cycles on the code,
  // and a pass loads the hold for 3 cycles, released a cycle before the code steps.
  localparam int READ_BEFORE = 5;
  localparam int SAMPLE_END_BEFORE = 2;

  logic       busy;
  logic [5:0] dwell;
  logic [5:0] last;
  logic [2:0] best;
  logic       found;

  assign last = (trim == 3'd0) ? 6'(FIRST_DWELL - 1) : 6'(DWELL - 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim <= '0;
      thr <= '0;
      dwell <= '0;
      best <= '0;
      found <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      fault <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        trim <= '0;
        thr <= 3'b010;
        dwell <= '0;
        best <= '0;
        found <= 1'b0;
        busy <= 1'b1;
        fault <= 1'b0;
      end else if (busy) begin
        dwell <= dwell + 6'd1;
        if (trim == 3'd0 && dwell == 6'(CLEAR_END - 1)) thr[1] <= 1'b0;

        // read and load
        if (dwell == last - 6'(READ_BEFORE) && pk_hi) begin
          best <= trim;
          found <= 1'b1;
          thr[0] <= 1'b1;
        end
        if (dwell == last - 6'(SAMPLE_END_BEFORE)) thr[0] <= 1'b0;

        // next code, or the result
        if (dwell == last) begin
          dwell <= '0;
          if (trim != 3'd7) begin
            trim <= trim + 3'd1;
          end else begin
            busy <= 1'b0;
            done <= 1'b1;
            trim <= best;
            fault <= !found;
          end
        end
      end
    end
  end

endmodule
