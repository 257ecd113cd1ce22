// Sign-sign LMS on h1, g1, g2 and dLev with the DC loop on the S2D trim. The error level
// alternates between +dLev and -dLev every 256 words, and only even bits whose decision matches
// the level's sign are used. Each code sums its signs over a word into its own accumulator; the
// RC regressors come from the digital estimates, RC_LATENCY words behind the other codes. The
// datapath only runs during the LMS steps, so the estimates restart from a held state and the
// first LMS_WARM_WORDS words of a step are not used. When the step ends settled, each code takes
// the mean of its last block.
module vetra_lms
  import vetra_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              active,
  input  logic              finish,
  input  logic              valid,
  input  logic [8:0]        window_word,
  input  logic [15:0]       raw,
  input  logic [7:0]        raw_error,
  input  logic              last_previous,
  input  logic [3:0]        fast_pole,
  input  logic [3:0]        slow_pole,
  input  logic [5:0]        h1,
  input  logic [5:0]        g1,
  input  logic [5:0]        g2,
  input  logic [5:0]        dlev,
  input  logic signed [5:0] s2d_trim,
  output logic              h1_write,
  output logic [5:0]        h1_value,
  output logic              g1_write,
  output logic [5:0]        g1_value,
  output logic              g2_write,
  output logic [5:0]        g2_value,
  output logic              dlev_write,
  output logic [5:0]        dlev_value,
  output logic              s2d_write,
  output logic signed [5:0] s2d_value,
  output logic              pinned,
  output logic              settled
);

  // word taken while the step runs
  logic [15:0] taken;
  logic [7:0]  taken_error;
  logic        taken_last, taken_counted, taken_plus, taken_pair_end, taken_valid, warming;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      taken          <= '0;
      taken_error    <= '0;
      taken_last     <= 1'b0;
      taken_counted  <= 1'b0;
      taken_plus     <= 1'b1;
      taken_pair_end <= 1'b0;
      taken_valid    <= 1'b0;
      warming        <= 1'b1;
    end else if (start) begin
      taken_counted <= 1'b0;
      taken_valid   <= 1'b0;
      warming       <= 1'b1;
    end else if (active) begin
      taken          <= raw;
      taken_error    <= raw_error;
      taken_last     <= last_previous;
      taken_counted  <= valid && !warming && window_word[7:0] >= 8'(LMS_SKIP_WORDS);
      taken_plus     <= !window_word[8];
      taken_pair_end <= window_word == 9'(2 * LMS_WINDOW_WORDS - 1);
      taken_valid    <= 1'b1;
      if (window_word == 9'(LMS_WARM_WORDS)) warming <= 1'b0;
    end else begin
      taken_valid <= 1'b0;
    end
  end

  // used bits: decision equal to the window's sign
  logic [7:0]        even, previous, used, h1_agree, dlev_agree, dc_agree;
  logic signed [4:0] h1_next, dlev_next, dc_next, g1_next, g2_next;

  // A sign product is +1 where the two bits agree, so a sum over the used bits is twice the
  // count of agreeing used bits less the count of used bits. Icarus 13 sizes an operator inside
  // $countones from the cast around it and counts extra ones, so each count takes a named vector.
  always_comb begin
    for (int j = 0; j < 8; j++) begin
      even[j]     = taken[2*j];
      previous[j] = j == 0 ? taken_last : taken[2*j-1];
    end
    used       = taken_counted ? (taken_plus ? even : ~even) : 8'd0;
    h1_agree   = ~(taken_error ^ previous) & used;
    dlev_agree = ~(taken_error ^ even) & used;
    dc_agree   = taken_error & used;
    h1_next    = 5'($countones(h1_agree)) * 5'sd2 - 5'($countones(used));
    dlev_next  = 5'($countones(dlev_agree)) * 5'sd2 - 5'($countones(used));
    dc_next    = 5'($countones(dc_agree)) * 5'sd2 - 5'($countones(used));
  end

  // RC regressors arrive RC_LATENCY words after the raw word, one word less after the taken one
  localparam int LINE = RC_LATENCY - 1;

  logic [7:0]        fast_positive, slow_positive, used_late, error_late;
  logic [LINE*8-1:0] used_line, error_line;

  vetra_rc_estimate #(.SLOW(1'b0)) fast_estimate (
    .clk(clk), .rst_n(rst_n), .enable(active), .pole(fast_pole), .bits(raw),
    .positive(fast_positive)
  );

  vetra_rc_estimate #(.SLOW(1'b1)) slow_estimate (
    .clk(clk), .rst_n(rst_n), .enable(active), .pole(slow_pole), .bits(raw),
    .positive(slow_positive)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      used_line  <= '0;
      error_line <= '0;
    end else if (start) begin
      used_line <= '0;
    end else if (active) begin
      used_line  <= {used_line[(LINE-1)*8-1:0], used};
      error_line <= {error_line[(LINE-1)*8-1:0], taken_error};
    end
  end

  assign used_late  = used_line[(LINE-1)*8 +: 8];
  assign error_late = error_line[(LINE-1)*8 +: 8];

  logic [7:0] g1_agree, g2_agree;

  always_comb begin
    g1_agree = ~(error_late ^ fast_positive) & used_late;
    g2_agree = ~(error_late ^ slow_positive) & used_late;
    g1_next  = 5'($countones(g1_agree)) * 5'sd2 - 5'($countones(used_late));
    g2_next  = 5'($countones(g2_agree)) * 5'sd2 - 5'($countones(used_late));
  end

  // sums registered ahead of the accumulators
  logic signed [4:0] h1_sum, dlev_sum, dc_sum, g1_sum, g2_sum;
  logic              sums_valid, pair_end;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      h1_sum     <= '0;
      dlev_sum   <= '0;
      dc_sum     <= '0;
      g1_sum     <= '0;
      g2_sum     <= '0;
      sums_valid <= 1'b0;
      pair_end   <= 1'b0;
    end else begin
      h1_sum     <= h1_next;
      dlev_sum   <= dlev_next;
      dc_sum     <= dc_next;
      g1_sum     <= g1_next;
      g2_sum     <= g2_next;
      sums_valid <= taken_valid && !start;
      pair_end   <= taken_pair_end;
    end
  end

  // codes
  logic h1_pinned, g1_pinned, g2_pinned, dlev_pinned;
  logic h1_settled, g1_settled, g2_settled, dlev_settled;

  vetra_lms_code h1_code (
    .clk(clk), .rst_n(rst_n), .start(start), .run(sums_valid), .finish(finish), .sum(h1_sum),
    .code(h1), .write(h1_write), .value(h1_value), .pinned(h1_pinned), .settled(h1_settled)
  );

  vetra_lms_code g1_code (
    .clk(clk), .rst_n(rst_n), .start(start), .run(sums_valid), .finish(finish), .sum(g1_sum),
    .code(g1), .write(g1_write), .value(g1_value), .pinned(g1_pinned), .settled(g1_settled)
  );

  vetra_lms_code g2_code (
    .clk(clk), .rst_n(rst_n), .start(start), .run(sums_valid), .finish(finish), .sum(g2_sum),
    .code(g2), .write(g2_write), .value(g2_value), .pinned(g2_pinned), .settled(g2_settled)
  );

  vetra_lms_code dlev_code (
    .clk(clk), .rst_n(rst_n), .start(start), .run(sums_valid), .finish(finish), .sum(dlev_sum),
    .code(dlev), .write(dlev_write), .value(dlev_value), .pinned(dlev_pinned),
    .settled(dlev_settled)
  );

  // DC loop, read at the end of each pair of windows
  logic signed [12:0] dc_accumulator, dc_total;
  logic               dc_high, dc_low, have_last, moved_last, last_down, dc_settled;

  always_comb begin
    dc_total = dc_accumulator + 13'(dc_sum);
    dc_high  = dc_total > 13'(DC_THRESHOLD);
    dc_low   = dc_total < -13'(DC_THRESHOLD);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dc_accumulator <= '0;
      s2d_write      <= 1'b0;
      s2d_value      <= '0;
      have_last      <= 1'b0;
      moved_last     <= 1'b0;
      last_down      <= 1'b0;
      dc_settled     <= 1'b0;
    end else if (start) begin
      dc_accumulator <= '0;
      s2d_write      <= 1'b0;
      have_last      <= 1'b0;
      dc_settled     <= 1'b0;
    end else if (sums_valid && pair_end) begin
      dc_accumulator <= '0;
      s2d_write      <= (dc_high && s2d_trim != -6'sd32) || (dc_low && s2d_trim != 6'sd31);
      s2d_value      <= dc_high ? s2d_trim - 6'sd1 : s2d_trim + 6'sd1;

      // A move blocked at a rail still counts as a move, so a loop at its rail never settles.
      have_last  <= 1'b1;
      moved_last <= dc_high || dc_low;
      last_down  <= dc_high;
      dc_settled <= have_last && ((!moved_last && !(dc_high || dc_low))
                                  || (moved_last && (dc_high || dc_low) && last_down != dc_high));
    end else if (sums_valid) begin
      dc_accumulator <= dc_total;
      s2d_write      <= 1'b0;
    end else begin
      s2d_write <= 1'b0;
    end
  end

  assign pinned  = h1_pinned || g1_pinned || g2_pinned || dlev_pinned;
  assign settled = h1_settled && g1_settled && g2_settled && dlev_settled && dc_settled;

endmodule
