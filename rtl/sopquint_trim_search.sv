// ILO trim search. For each detector threshold from the highest (140 %) down the ladder, trim
// is swept over codes 0 to 7 with a 20-cycle dwell and pk_hi is sampled at the end of each
// dwell. The first threshold that any code passes ends the search: the centre of the longest run
// of passing codes is taken, or the end code when that run reaches code 0 or 7. A search in which
// no code passes the lowest threshold ends with fault.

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

  localparam int DWELL = 20;
  localparam logic [2:0] THR_HIGHEST = 3'd5;

  logic       busy;
  logic [4:0] dwell;
  logic [7:0] passed;
  logic [7:0] passed_now;
  logic [2:0] run_first;
  logic [2:0] run_last;
  logic       run_found;

  assign passed_now = passed | (8'(pk_hi) << trim);

  // longest run of passing codes
  always_comb begin
    logic [3:0] length;
    logic [3:0] best;
    logic [2:0] first;
    length = '0;
    best = '0;
    first = '0;
    run_first = '0;
    run_last = '0;
    for (int code = 0; code < 8; code++) begin
      if (passed_now[code]) begin
        if (length == 0) first = 3'(code);
        length = length + 4'd1;
        if (length > best) begin
          best = length;
          run_first = first;
          run_last = 3'(code);
        end
      end else begin
        length = '0;
      end
    end
    run_found = (best != 0);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim <= '0;
      thr <= THR_HIGHEST;
      dwell <= '0;
      passed <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      fault <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        trim <= '0;
        thr <= THR_HIGHEST;
        dwell <= '0;
        passed <= '0;
        busy <= 1'b1;
        fault <= 1'b0;
      end else if (busy) begin
        if (dwell != 5'(DWELL - 1)) begin
          dwell <= dwell + 5'd1;
        end else begin
          dwell <= '0;
          if (trim != 3'd7) begin
            passed <= passed_now;
            trim <= trim + 3'd1;
          end else if (run_found) begin
            busy <= 1'b0;
            done <= 1'b1;
            if (run_first == 3'd0 && run_last != 3'd7) trim <= 3'd0;
            else if (run_last == 3'd7 && run_first != 3'd0) trim <= 3'd7;
            else trim <= 3'((4'(run_first) + 4'(run_last)) >> 1);
          end else if (thr != 3'd0) begin
            passed <= '0;
            thr <= thr - 3'd1;
            trim <= '0;
          end else begin
            busy <= 1'b0;
            done <= 1'b1;
            fault <= 1'b1;
          end
        end
      end
    end
  end

endmodule
