// Aligned word and the boundary search on SLIP
module vetra_word_align
  import vetra_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] raw,
  input  logic [15:0] raw_previous,
  input  logic [3:0]  slip,
  input  logic        start,
  input  logic        run,
  input  logic        valid,
  output logic [15:0] word,
  output logic        slip_write,
  output logic [3:0]  slip_value,
  output logic        done
);

  logic [31:0] window;
  logic [1:0]  wait_words;
  logic [3:0]  match_count;

  assign window     = {raw, raw_previous} >> slip;
  assign slip_value = slip + 4'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word <= '0;
    end else begin
      word <= window[15:0];
    end
  end

  // boundary search
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wait_words <= '0;
      match_count    <= '0;
      slip_write <= 1'b0;
      done       <= 1'b0;
    end else begin
      slip_write <= 1'b0;
      if (start) begin
        wait_words <= 2'(ALIGN_WAIT_WORDS);
        match_count    <= '0;
        done       <= 1'b0;
      end else if (run && !done) begin
        if (wait_words != '0) begin
          wait_words <= wait_words - 2'd1;
        end else if (slip_write) begin
          wait_words <= 2'(ALIGN_WAIT_WORDS - 1);
        end else if (valid) begin
          if (word == BOUNDARY) begin
            match_count <= match_count + 4'd1;
            if (match_count == 4'(ALIGN_MATCH_WORDS - 1)) done <= 1'b1;
          end else begin
            match_count    <= '0;
            slip_write <= 1'b1;
          end
        end
      end
    end
  end

endmodule
