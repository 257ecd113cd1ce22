// Transmit logic: word source on clk_word, 16:8 serialiser on clk_ser
module vetra_tx
  import vetra_pkg::*;
(
  input  logic        clk_ser,
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic [1:0]  mode,
  input  logic        level,
  input  logic        idle,
  input  logic [15:0] data,
  output logic [7:0]  ser
);

  logic word_rst_n, ser_rst_n;

  vetra_reset_sync word_reset (.clk(clk_word), .rst_n(rst_n), .synced_n(word_rst_n));
  vetra_reset_sync ser_reset  (.clk(clk_ser),  .rst_n(rst_n), .synced_n(ser_rst_n));

  // word source
  logic [6:0]  history;
  logic [15:0] prbs, tx_word;
  logic        word_toggle;

  // PRBS7 continuation, b[n] = b[n-6] ^ b[n-7] with history[0] the latest bit
  always_comb begin
    logic [22:0] stream;

    for (int i = 0; i < 7; i++) stream[i] = history[6-i];
    for (int n = 7; n < 23; n++) stream[n] = stream[n-6] ^ stream[n-7];
    prbs = 16'(stream >> 7);
  end

  always_ff @(posedge clk_word or negedge word_rst_n) begin
    if (!word_rst_n) begin
      history     <= 7'h7F;
      tx_word     <= '0;
      word_toggle <= 1'b0;
    end else begin
      history     <= {prbs[9], prbs[10], prbs[11], prbs[12], prbs[13], prbs[14], prbs[15]};
      word_toggle <= ~word_toggle;
      if (idle)
        tx_word <= {16{level}};
      else
        case (mode)
          MODE_STATIC:   tx_word <= {16{level}};
          MODE_BOUNDARY: tx_word <= BOUNDARY;
          MODE_MISSION:  tx_word <= data;
          default:       tx_word <= prbs;
        endcase
    end
  end

  // Serialiser. The low byte goes out at the clk_ser edge between two clk_word edges and the
  // high byte at the next edge, where clk_word rises too, so tx_word is only ever sampled while
  // it is stable and the result does not depend on how clk_word lags clk_ser.
  logic toggle_seen, middle;

  assign middle = word_toggle ^ toggle_seen;

  always_ff @(posedge clk_ser or negedge ser_rst_n) begin
    if (!ser_rst_n) begin
      toggle_seen <= 1'b0;
      ser         <= '0;
    end else begin
      toggle_seen <= word_toggle;
      ser         <= middle ? tx_word[7:0] : tx_word[15:8];
    end
  end

endmodule
