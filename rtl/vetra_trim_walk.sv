// One offset calibration walk. After each code change it waits for the decisions to settle,
// counts the ones among 256 decisions and moves the signed code one step toward 50 % ones. It is
// done when the majority flips between two neighbouring codes, and fails at the end of its range.
module vetra_trim_walk
  import vetra_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              run,
  input  logic signed [5:0] start_code,
  input  logic signed [5:0] low,
  input  logic signed [5:0] high,
  input  logic [7:0]        decisions,
  output logic signed [5:0] code,
  output logic              write,
  output logic              done,
  output logic              fail
);

  localparam int HALF = WALK_WORDS * 8 / 2;

  // the ones count is registered, so it trails the raw word by one more word
  localparam int SETTLE_WORDS = DECISION_LATENCY + 1;

  logic [2:0] settle;
  logic [4:0] words;
  logic [3:0] ones;
  logic [8:0] count;
  logic [7:0] distance, previous_distance;
  logic       evaluate, down, flipped, at_rail, previous_down, have_previous;

  // majority of the 256 decisions, judged a word after the last one is counted
  always_comb begin
    down     = count > 9'(HALF);
    distance = down ? 8'(count - 9'(HALF)) : 8'(9'(HALF) - count);
    flipped  = have_previous && (down != previous_down);
    at_rail  = down ? (code == low) : (code == high);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code              <= '0;
      write             <= 1'b0;
      done              <= 1'b0;
      fail              <= 1'b0;
      settle            <= '0;
      words             <= '0;
      ones              <= '0;
      count             <= '0;
      evaluate          <= 1'b0;
      previous_distance <= '0;
      previous_down     <= 1'b0;
      have_previous     <= 1'b0;
    end else begin
      write <= 1'b0;
      if (run) ones <= 4'($countones(decisions));
      if (start) begin
        code          <= start_code < low ? low : start_code > high ? high : start_code;
        write         <= 1'b1;
        done          <= 1'b0;
        fail          <= 1'b0;
        settle        <= 3'(SETTLE_WORDS);
        words         <= '0;
        count         <= '0;
        evaluate      <= 1'b0;
        have_previous <= 1'b0;
      end else if (run && !done && !fail) begin
        if (settle != '0) begin
          settle <= settle - 3'd1;
        end else if (!evaluate) begin
          words    <= words + 5'd1;
          count    <= count + 9'(ones);
          evaluate <= words == 5'(WALK_WORDS - 1);
        end else begin
          evaluate <= 1'b0;
          count    <= '0;
          if (count == 9'(HALF)) begin
            done <= 1'b1;
          end else if (flipped) begin
            done <= 1'b1;
            if (previous_distance < distance) begin
              code  <= previous_down ? code + 6'sd1 : code - 6'sd1;
              write <= 1'b1;
            end
          end else if (at_rail) begin
            fail <= 1'b1;
          end else begin
            code              <= down ? code - 6'sd1 : code + 6'sd1;
            write             <= 1'b1;
            settle            <= 3'(SETTLE_WORDS);
            previous_down     <= down;
            previous_distance <= distance;
            have_previous     <= 1'b1;
          end
        end
      end
    end
  end

endmodule
