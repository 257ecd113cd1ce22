// 8:16 deserialiser of the decisions and the error-slicer bits
module vetra_deserialiser (
  input  logic        clk_ser,
  input  logic        clk_word,
  input  logic        ser_rst_n,
  input  logic        word_rst_n,
  input  logic [7:0]  rx_data,
  input  logic [3:0]  rx_err,
  output logic [15:0] raw,
  output logic [7:0]  raw_error
);

  // Every byte is taken at each clk_ser edge, and the pair is moved into the hold registers at the
  // edge between two clk_word edges. The hold registers therefore never change at a clk_word
  // edge, so the word side reads them the same way whether clk_word rises just after clk_ser (as
  // a divider output does) or together with it.
  logic       word_toggle, toggle_seen, middle;
  logic [7:0] data_byte, data_previous;
  logic [3:0] error_nibble, error_previous;
  logic [15:0] data_hold;
  logic [7:0]  error_hold;

  assign middle = word_toggle ^ toggle_seen;

  always_ff @(posedge clk_ser or negedge ser_rst_n) begin
    if (!ser_rst_n) begin
      toggle_seen    <= 1'b0;
      data_byte      <= '0;
      data_previous  <= '0;
      error_nibble   <= '0;
      error_previous <= '0;
      data_hold      <= '0;
      error_hold     <= '0;
    end else begin
      toggle_seen    <= word_toggle;
      data_byte      <= rx_data;
      data_previous  <= data_byte;
      error_nibble   <= rx_err;
      error_previous <= error_nibble;
      if (middle) begin
        data_hold  <= {data_byte, data_previous};
        error_hold <= {error_nibble, error_previous};
      end
    end
  end

  // word side
  always_ff @(posedge clk_word or negedge word_rst_n) begin
    if (!word_rst_n) begin
      word_toggle <= 1'b0;
      raw         <= '0;
      raw_error   <= '0;
    end else begin
      word_toggle <= ~word_toggle;
      raw         <= data_hold;
      raw_error   <= error_hold;
    end
  end

endmodule
