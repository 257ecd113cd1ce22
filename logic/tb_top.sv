// Testbench top of the logic bench: vetra_tx and vetra_rx joined by the sideband
module tb_top (
  input  logic         clk_ser,
  input  logic         rst_n,
  input  logic [11:0]  channel,
  input  logic [5:0]   addr,
  input  logic [15:0]  wdata,
  input  logic         we,
  input  logic [15:0]  data,
  input  logic         level_forced,
  input  logic         level_value,
  output logic         clk_word,
  output logic [137:0] observed
);

  // divider
  // The divider uses a blocking assignment, so clk_word rises in the same delta as clk_ser and
  // every flop on either clock samples the values from before the shared edge.
  initial clk_word = 1'b0;
  always @(posedge clk_ser) clk_word = ~clk_word;

  // transmitter
  logic [1:0] tx_mode;
  logic       tx_idle, tx_level;
  logic [7:0] ser;

  vetra_tx tx (
    .clk_ser  (clk_ser),
    .clk_word (clk_word),
    .rst_n    (rst_n),
    .mode     (tx_mode),
    .level    (level_forced ? level_value : tx_level),
    .idle     (tx_idle),
    .data     (data),
    .ser      (ser)
  );

  // receiver
  logic [15:0] rdata, word;
  logic [6:0]  phase, level;
  logic [5:0]  h1, g1, g2, s2d_trim, summer_offset_even, summer_offset_odd;
  logic [5:0]  slicer_trim_even, slicer_trim_error, slicer_trim_odd;
  logic [3:0]  fast_pole, slow_pole, step;
  logic        en, summer_en, s2d_en, s2d_cal, clk_en;
  logic        word_valid, prbs_error;
  logic        trained, cal_timeout, lms_timeout, phase_timeout, align_timeout, check_timeout;

  vetra_rx rx (
    .clk_ser            (clk_ser),
    .clk_word           (clk_word),
    .rst_n              (rst_n),
    .rx_data            (channel[7:0]),
    .rx_err             (channel[11:8]),
    .addr               (addr),
    .wdata              (wdata),
    .we                 (we),
    .rdata              (rdata),
    .phase              (phase),
    .h1                 (h1),
    .g1                 (g1),
    .g2                 (g2),
    .fast_pole          (fast_pole),
    .slow_pole          (slow_pole),
    .level              (level),
    .s2d_trim           (s2d_trim),
    .summer_offset_even (summer_offset_even),
    .summer_offset_odd  (summer_offset_odd),
    .slicer_trim_even   (slicer_trim_even),
    .slicer_trim_error  (slicer_trim_error),
    .slicer_trim_odd    (slicer_trim_odd),
    .en                 (en),
    .summer_en          (summer_en),
    .s2d_en             (s2d_en),
    .s2d_cal            (s2d_cal),
    .clk_en             (clk_en),
    .tx_mode            (tx_mode),
    .tx_idle            (tx_idle),
    .tx_level           (tx_level),
    .word               (word),
    .word_valid         (word_valid),
    .prbs_error         (prbs_error),
    .trained            (trained),
    .cal_timeout        (cal_timeout),
    .lms_timeout        (lms_timeout),
    .phase_timeout      (phase_timeout),
    .align_timeout      (align_timeout),
    .check_timeout      (check_timeout),
    .step               (step)
  );

  // every output of both sides in one vector, read once a clk_ser cycle
  // Field order and widths match the bench's OBSERVED table, from bit 0 up.
  assign observed = {
    clk_word,
    rdata,
    step, check_timeout, align_timeout, phase_timeout, lms_timeout, cal_timeout, trained,
    prbs_error, word_valid, word,
    tx_level, tx_idle, tx_mode,
    clk_en, s2d_cal, s2d_en, summer_en, en,
    slicer_trim_odd, slicer_trim_error, slicer_trim_even, summer_offset_odd, summer_offset_even,
    s2d_trim, level, slow_pole, fast_pole, g2, g1, h1, phase,
    ser
  };

endmodule
