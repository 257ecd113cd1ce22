// Slow phase tracking in mission. On even bits decided 1 whose neighbours differ, the error bit
// taken with the next decision measures the pre-cursor less the residual h1, which grows as the
// sampling point moves later. Its mean over CHECK is the reference, and each time the summed
// excess over it crosses TRACK_THRESHOLD the phase moves one code back toward the trained point.
// A sign-sign follower keeps the error slicer's level at the cursor's median, so the signs stay
// useful as the front end's gain drifts.
module vetra_phase_track
  import vetra_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        capture_step,
  input  logic        capture_first,
  input  logic        track_step,
  input  logic        track_first,
  input  logic        enable,
  input  logic        valid,
  input  logic [15:0] raw,
  input  logic [7:0]  raw_error,
  input  logic        last_previous,
  input  logic [5:0]  dlev,
  input  logic [6:0]  phase,
  input  logic [6:0]  target,
  input  logic [6:0]  low,
  input  logic [6:0]  high,
  input  logic        clear,
  output logic        target_write,
  output logic [6:0]  target_value,
  output logic [5:0]  level,
  output logic [7:0]  moves,
  output logic        at_end,
  output logic        captured
);

  localparam int COUNT_WIDTH = $clog2(8 * TRACK_CAPTURE_WORDS + 1);
  localparam int SUM_WIDTH   = COUNT_WIDTH + 1;
  localparam int TERM_WIDTH  = SUM_WIDTH + 5;
  localparam int ACC_WIDTH   = COUNT_WIDTH + $clog2(TRACK_THRESHOLD) + 3;
  localparam int LEVEL_WIDTH = $clog2(TRACK_LEVEL_THRESHOLD) + 3;

  // sign counts of one word
  logic [7:0]        even, next, previous, qualified, agree, above;
  logic [3:0]        qualified_count, agree_count, used_count, above_count;
  logic signed [4:0] detector_word, level_word;

  // counts of named vectors only, as in vetra_lms
  always_comb begin
    for (int j = 0; j < 8; j++) begin
      even[j]     = raw[2*j];
      next[j]     = raw[2*j+1];
      previous[j] = j == 0 ? last_previous : raw[2*j-1];
    end
    qualified       = even & (next ^ previous);
    agree           = qualified & ~(raw_error ^ next);
    above           = even & raw_error;
    qualified_count = 4'($countones(qualified));
    agree_count     = 4'($countones(agree));
    used_count      = 4'($countones(even));
    above_count     = 4'($countones(above));
    detector_word   = 5'(agree_count) * 5'sd2 - 5'(qualified_count);
    level_word      = 5'(above_count) * 5'sd2 - 5'(used_count);
  end

  // words skipped after a step starts and after every move
  logic [4:0] skip;
  logic       capturing, tracking, taking, window_ended;

  assign capturing = capture_step && !window_ended;
  assign tracking  = track_step && captured && enable;
  assign taking    = valid && skip == '0;

  // stage 1: the word's counts
  logic signed [4:0] detector_taken, level_taken;
  logic [3:0]        qualified_taken;
  logic              capture_valid, track_valid;

  // stages 2 and 3: the detector's excess over the reference, in units of 1/reference count,
  // as two products and then their difference
  logic signed [SUM_WIDTH-1:0]  reference_sum;
  logic [COUNT_WIDTH-1:0]       reference_count;
  logic [$clog2(TRACK_CAPTURE_WORDS+1)-1:0] capture_words;
  logic [COUNT_WIDTH-1:0]       count_next;
  logic signed [TERM_WIDTH-1:0] measured, expected, excess;
  logic signed [4:0]            level_staged, level_excess;
  logic                         product_valid, excess_valid;

  // stage 4: accumulators, compared a word after they add, so the adder and the compare sit on
  // separate paths of the word clock
  logic signed [ACC_WIDTH-1:0]   phase_sum, limit;
  logic signed [LEVEL_WIDTH-1:0] level_sum;
  logic                          late, early, level_up, level_down, reached, moving;

  assign reached    = phase == target;
  assign count_next = reference_count + COUNT_WIDTH'(qualified_taken);
  assign late       = phase_sum >= limit;
  assign early      = phase_sum <= -limit;
  assign level_up   = level_sum >= LEVEL_WIDTH'(TRACK_LEVEL_THRESHOLD);
  assign level_down = level_sum <= -LEVEL_WIDTH'(TRACK_LEVEL_THRESHOLD);
  assign moving     = tracking && (((late || early) && reached) || level_up || level_down);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      skip            <= '0;
      detector_taken  <= '0;
      level_taken     <= '0;
      qualified_taken <= '0;
      capture_valid   <= 1'b0;
      track_valid     <= 1'b0;
      reference_sum   <= '0;
      reference_count <= '0;
      capture_words   <= '0;
      captured        <= 1'b0;
      window_ended    <= 1'b0;
      limit           <= '0;
      measured        <= '0;
      expected        <= '0;
      level_staged    <= '0;
      product_valid   <= 1'b0;
      excess          <= '0;
      level_excess    <= '0;
      excess_valid    <= 1'b0;
      phase_sum       <= '0;
      level_sum       <= '0;
      level           <= PRESET_LEVEL;
      target_write    <= 1'b0;
      target_value    <= PHASE_CENTRE;
      moves           <= '0;
      at_end          <= 1'b0;
    end else begin
      target_write <= 1'b0;

      if (restart || capture_first) skip <= 5'(TRACK_CAPTURE_SKIP);
      else if (track_first)         skip <= 5'(TRACK_SKIP_WORDS);
      else if (moving)              skip <= 5'(TRACK_MOVE_WAIT);
      else if (skip != '0)          skip <= skip - 5'd1;

      // stage 1
      detector_taken  <= detector_word;
      level_taken     <= level_word;
      qualified_taken <= qualified_count;
      capture_valid   <= capturing && taking && !restart && !capture_first;
      track_valid     <= tracking && taking && !track_first && !moving;

      // reference over the first TRACK_CAPTURE_WORDS valid words of CHECK
      if (restart) begin
        reference_sum   <= '0;
        reference_count <= '0;
        capture_words   <= '0;
        captured        <= 1'b0;
        window_ended    <= 1'b0;
      end else if (capture_valid && !window_ended) begin
        reference_sum   <= reference_sum + SUM_WIDTH'(detector_taken);
        reference_count <= count_next;
        capture_words   <= capture_words + 1'b1;
        if (capture_words == $bits(capture_words)'(TRACK_CAPTURE_WORDS - 1)) begin
          window_ended <= 1'b1;
          captured     <= count_next >= COUNT_WIDTH'(TRACK_CAPTURE_LEAST);
          limit        <= ACC_WIDTH'(count_next) * ACC_WIDTH'(TRACK_THRESHOLD);
        end
      end

      // stages 2 and 3
      measured      <= TERM_WIDTH'(detector_taken) * TERM_WIDTH'($signed({1'b0, reference_count}));
      expected      <= TERM_WIDTH'(reference_sum) * TERM_WIDTH'($signed({1'b0, qualified_taken}));
      level_staged  <= level_taken;
      product_valid <= track_valid && !moving;
      excess        <= measured - expected;
      level_excess  <= level_staged;
      excess_valid  <= product_valid && !moving;

      // stage 4: the phase one code toward the reference, inside PHASE_RANGE
      if (!tracking || track_first || moving) begin
        phase_sum <= '0;
        level_sum <= '0;
      end else if (excess_valid) begin
        phase_sum <= phase_sum + ACC_WIDTH'(excess);
        level_sum <= level_sum + LEVEL_WIDTH'(level_excess);
      end

      if (tracking && late && reached) begin
        if (target > low) begin
          target_write <= 1'b1;
          target_value <= target - 7'd1;
        end else begin
          at_end <= 1'b1;
        end
      end else if (tracking && early && reached) begin
        if (target < high) begin
          target_write <= 1'b1;
          target_value <= target + 7'd1;
        end else begin
          at_end <= 1'b1;
        end
      end

      // the level follows dLev until the reference is taken, then the cursor's median
      if (!captured)                                      level <= dlev;
      else if (tracking && level_up && level != 6'd63)    level <= level + 6'd1;
      else if (tracking && level_down && level != 6'd0)   level <= level - 6'd1;

      if (clear) begin
        moves  <= '0;
        at_end <= 1'b0;
      end else if (target_write && moves != 8'd255) begin
        moves <= moves + 8'd1;
      end
      if (restart) begin
        moves  <= '0;
        at_end <= 1'b0;
      end
    end
  end

endmodule
