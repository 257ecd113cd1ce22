// Self-synchronising PRBS7 checker on the raw bit stream with its saturating error count. The
// per-word flag also marks a run of seven zeros, which never occurs in PRBS7 but satisfies the
// recurrence, so a lane stuck at zero would otherwise read error-free.
module vetra_prbs_checker
  import vetra_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] raw,
  input  logic [15:0] raw_previous,
  input  logic        run,
  input  logic        count_enable,
  input  logic        clear,
  output logic        prbs_error,
  output logic [15:0] errors
);

  logic [15:0] error_bits, error_next;
  logic        error_valid, count_valid, stuck, stuck_next;

  // error[n] = b[n] ^ b[n-6] ^ b[n-7] over the word and the last seven bits before it
  always_comb begin
    logic [22:0] stream;

    stream     = {raw, 7'(raw_previous >> 9)};
    stuck_next = 1'b0;
    for (int n = 0; n < 16; n++) begin
      error_next[n] = stream[n+7] ^ stream[n+1] ^ stream[n];
      stuck_next    = stuck_next || stream[n+1 +: 7] == 7'd0;
    end
  end
  logic [4:0]  word_errors;
  logic [16:0] errors_sum;

  assign errors_sum = {1'b0, errors} + 17'(word_errors);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      error_bits  <= '0;
      stuck       <= 1'b0;
      error_valid <= 1'b0;
      count_valid <= 1'b0;
      word_errors <= '0;
      prbs_error  <= 1'b0;
      errors      <= '0;
    end else begin
      // error bits
      if (run) begin
        error_bits <= error_next;
        stuck      <= stuck_next;
      end
      error_valid <= run;

      // per-word count
      word_errors <= error_valid ? 5'($countones(error_bits)) : 5'd0;
      prbs_error  <= error_valid && (error_bits != '0 || stuck);
      count_valid <= error_valid && count_enable;

      // saturating total
      if (clear)
        errors <= '0;
      else if (count_valid)
        errors <= errors_sum[16] ? 16'hFFFF : errors_sum[15:0];
    end
  end

endmodule
