// Phase search: the phase code walks one code at a time to the low end of the range, then up to
// the high end while the PRBS7 checker counts errors at each code, and finally back into the
// widest run of error-free codes. There it takes the code whose even bits decided 1 most often
// lie above the error slicer's level (the highest cursor), or the run's centre when that count
// does not tell the codes apart. The target moves only when the output has reached it, so the
// cell never sees a jump.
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
  input  logic [15:0] raw,
  input  logic [7:0] raw_error,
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
  logic [8:0] height, run_high, run_low, best_high, best_low;
  logic [8:0] high_next, low_next;
  logic [6:0] run_peak, best_peak, peak_next, goal;
  logic [3:0] above;

  assign reached   = phase == target;
  assign centre    = best_start + 7'((best_length - 8'd1) >> 1);
  assign run_clean = clean && !(valid && prbs_error);

  // even bits decided 1 and above +dLev in this word
  always_comb begin
    above = '0;
    for (int bit_index = 0; bit_index < 8; bit_index++)
      above += 4'(raw[2 * bit_index] & raw_error[bit_index]);
  end

  // highest and lowest count of the run so far, this code included
  always_comb begin
    if (run_length == '0 || height > run_high) begin
      high_next = height;
      peak_next = target;
    end else begin
      high_next = run_high;
      peak_next = run_peak;
    end
    low_next = (run_length == '0 || height < run_low) ? height : run_low;
  end

  // A spread of counts below HEIGHT_SPREAD is noise (or a level outside the eye), so the
  // centre of the run is kept.
  assign goal = (best_high - best_low >= 9'(HEIGHT_SPREAD)) ? best_peak : centre;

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
      height       <= '0;
      run_high     <= '0;
      run_low      <= '0;
      run_peak     <= '0;
      best_high    <= '0;
      best_low     <= '0;
      best_peak    <= '0;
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
              state  <= MEASURE;
              words  <= '0;
              clean  <= 1'b1;
              height <= '0;
            end
          end

          // count errors over 32 words
          MEASURE: if (valid) begin
            clean  <= run_clean;
            height <= height + 9'(above);
            words <= words + 5'd1;
            if (words == 5'(PHASE_COUNT_WORDS - 1)) state <= NEXT;
          end

          // widest error-free run, then the next code
          NEXT: begin
            if (clean) begin
              run_length <= run_length + 8'd1;
              run_high   <= high_next;
              run_low    <= low_next;
              run_peak   <= peak_next;
              if (run_length == '0) run_start <= target;
              if (run_length + 8'd1 > best_length) begin
                best_length <= run_length + 8'd1;
                best_start  <= run_length == '0 ? target : run_start;
                best_high   <= high_next;
                best_low    <= low_next;
                best_peak   <= peak_next;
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
              if (target == goal) begin
                done  <= 1'b1;
                state <= IDLE;
              end else begin
                target_write <= 1'b1;
                target_value <= target > goal ? target - 7'd1 : target + 7'd1;
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
