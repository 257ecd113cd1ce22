// Phase search: the phase code walks one code at a time to the low end of the range, then up to
// the high end while the PRBS7 checker counts errors at each code, and finally back to the centre
// of the widest run of error-free codes. The target moves only when the output has reached it, so
// the cell never sees a jump.
module vetra_phase_search
  import vetra_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       run,
  input  logic [6:0] low,
  input  logic [6:0] high,
  input  logic [6:0] target,
  input  logic [6:0] phase,
  input  logic       prbs_error,
  input  logic       valid,
  output logic       target_write,
  output logic [6:0] target_value,
  output logic       done,
  output logic       fail
);

  localparam int WAIT_WORDS = DECISION_LATENCY + CHECK_LATENCY + PHASE_SETTLE_WORDS;

  localparam logic [2:0] TO_LOW  = 3'd0;
  localparam logic [2:0] SETTLE  = 3'd1;
  localparam logic [2:0] MEASURE = 3'd2;
  localparam logic [2:0] NEXT    = 3'd3;
  localparam logic [2:0] RETURN  = 3'd4;
  localparam logic [2:0] IDLE    = 3'd5;

  logic [2:0] state;
  logic [3:0] settle;
  logic [4:0] words;
  logic       clean, reached, run_clean;
  logic [6:0] run_start, best_start, centre;
  logic [7:0] run_length, best_length;

  assign reached   = phase == target;
  assign centre    = best_start + 7'((best_length - 8'd1) >> 1);
  assign run_clean = clean && !(valid && prbs_error);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      settle       <= '0;
      words        <= '0;
      clean        <= 1'b0;
      run_start    <= '0;
      run_length   <= '0;
      best_start   <= '0;
      best_length  <= '0;
      target_write <= 1'b0;
      target_value <= PHASE_CENTRE;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else begin
      target_write <= 1'b0;
      if (start) begin
        state       <= low > high ? IDLE : TO_LOW;
        fail        <= low > high;
        done        <= 1'b0;
        run_length  <= '0;
        best_length <= '0;
      end else if (run) begin
        case (state)
          // walk to the low end
          TO_LOW: if (reached && !target_write) begin
            if (target == low) begin
              state  <= SETTLE;
              settle <= 4'(WAIT_WORDS);
            end else begin
              target_write <= 1'b1;
              target_value <= target > low ? target - 7'd1 : target + 7'd1;
            end
          end

          // settle at a code
          SETTLE: if (reached && !target_write) begin
            if (settle != '0) begin
              settle <= settle - 4'd1;
            end else begin
              state <= MEASURE;
              words <= '0;
              clean <= 1'b1;
            end
          end

          // count errors over 32 words
          MEASURE: if (valid) begin
            clean <= run_clean;
            words <= words + 5'd1;
            if (words == 5'(PHASE_COUNT_WORDS - 1)) state <= NEXT;
          end

          // widest error-free run, then the next code
          NEXT: begin
            if (clean) begin
              run_length <= run_length + 8'd1;
              if (run_length == '0) run_start <= target;
              if (run_length + 8'd1 > best_length) begin
                best_length <= run_length + 8'd1;
                best_start  <= run_length == '0 ? target : run_start;
              end
            end else begin
              run_length <= '0;
            end
            if (target == high) begin
              state <= RETURN;
            end else begin
              state        <= SETTLE;
              settle       <= 4'(WAIT_WORDS);
              target_write <= 1'b1;
              target_value <= target + 7'd1;
            end
          end

          // back to the centre
          RETURN: begin
            if (best_length == '0) begin
              fail  <= 1'b1;
              state <= IDLE;
            end else if (reached && !target_write) begin
              if (target == centre) begin
                done  <= 1'b1;
                state <= IDLE;
              end else begin
                target_write <= 1'b1;
                target_value <= target > centre ? target - 7'd1 : target + 7'd1;
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
