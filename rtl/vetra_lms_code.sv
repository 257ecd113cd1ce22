// One LMS-adapted code. Each word clock of the step the code takes its word's sign sum into an
// accumulator and moves one step when the accumulator reaches the threshold. The exit tests count
// word clocks: the code is settled when its mean over each block of 64 words stays within 1 LSB of
// the previous block's for four blocks in a row, and pinned when it has sat at a rail for 64 words
// with at least two outward crossings among them. On finish it takes its last block's mean.
module vetra_lms_code
  import vetra_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              run,
  input  logic              finish,
  input  logic signed [4:0] sum,
  input  logic [5:0]        code,
  output logic              write,
  output logic [5:0]        value,
  output logic              pinned,
  output logic              settled
);

  localparam logic [6:0] NEVER = 7'(LMS_PIN_WORDS);

  logic signed [5:0] accumulator;
  logic [6:0]        rail_words, last_age, second_age;
  logic [5:0]        block_words, mean;
  logic [11:0]       block_sum, block_last, previous_sum;
  logic              block_ready, have_previous;
  logic [2:0]        passes;

  logic signed [5:0] total;
  logic              up, down, at_rail, push;
  logic [5:0]        moved;
  logic [6:0]        rail_next, last_next, second_next, last_older;
  logic [11:0]       difference;
  logic              block_pass;

  always_comb begin
    // threshold crossing
    total   = accumulator + 6'(sum);
    up      = total >= 6'(LMS_THRESHOLD);
    down    = total <= -6'(LMS_THRESHOLD);
    at_rail = code == 6'd0 || code == 6'd63;
    push    = (up && code == 6'd63) || (down && code == 6'd0);
    moved   = up && code != 6'd63 ? code + 6'd1 : down && code != 6'd0 ? code - 6'd1 : code;

    // pinned: 64 words at a rail holding the last two outward crossings
    last_older  = last_age == NEVER ? NEVER : last_age + 7'd1;
    rail_next   = !at_rail ? 7'd0 : rail_words == NEVER ? NEVER : rail_words + 7'd1;
    last_next   = !at_rail ? NEVER : push ? 7'd0 : last_older;
    second_next = !at_rail ? NEVER : push ? last_older
                : second_age == NEVER ? NEVER : second_age + 7'd1;

    // settled: block means, compared a word after the block ends
    difference = block_last >= previous_sum ? block_last - previous_sum : previous_sum - block_last;
    block_pass = have_previous && difference <= 12'(LMS_BLOCK_WORDS);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator   <= '0;
      write         <= 1'b0;
      value         <= '0;
      pinned        <= 1'b0;
      rail_words    <= '0;
      last_age      <= NEVER;
      second_age    <= NEVER;
      block_words   <= '0;
      block_sum     <= '0;
      block_last    <= '0;
      block_ready   <= 1'b0;
      previous_sum  <= '0;
      have_previous <= 1'b0;
      passes        <= '0;
      settled       <= 1'b0;
      mean          <= '0;
    end else if (start) begin
      accumulator   <= '0;
      write         <= 1'b0;
      pinned        <= 1'b0;
      rail_words    <= '0;
      last_age      <= NEVER;
      second_age    <= NEVER;
      block_words   <= '0;
      block_sum     <= '0;
      block_ready   <= 1'b0;
      have_previous <= 1'b0;
      passes        <= '0;
      settled       <= 1'b0;
    end else begin
      write <= 1'b0;
      if (run) begin
        accumulator <= up || down ? 6'sd0 : total;
        write       <= moved != code;
        value       <= moved;

        rail_words <= rail_next;
        last_age   <= last_next;
        second_age <= second_next;
        if (rail_next == NEVER && second_next != NEVER) pinned <= 1'b1;

        block_words <= block_words + 6'd1;
        block_ready <= block_words == 6'(LMS_BLOCK_WORDS - 1);
        if (block_words == 6'(LMS_BLOCK_WORDS - 1)) begin
          block_sum  <= '0;
          block_last <= block_sum + 12'(code);
        end else begin
          block_sum <= block_sum + 12'(code);
        end

        if (block_ready) begin
          previous_sum  <= block_last;
          have_previous <= 1'b1;
          mean          <= 6'((block_last + 12'(LMS_BLOCK_WORDS / 2)) / 12'(LMS_BLOCK_WORDS));
          passes        <= !block_pass ? 3'd0 : passes == 3'(LMS_SETTLED_BLOCKS) ? passes : passes + 3'd1;
          settled       <= block_pass && passes >= 3'(LMS_SETTLED_BLOCKS - 1);
        end
      end

      // the mean of the last block replaces the code when the step ends settled
      if (finish) begin
        write <= mean != code;
        value <= mean;
      end
    end
  end

endmodule
