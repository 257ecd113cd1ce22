// Receive logic: deserialiser, word alignment, PRBS7 checker, training sequencer with offset
// calibration, phase search and LMS, phase tracking in mission, and the register block. Everything
// except the deserialiser's first stage runs on clk_word.
module vetra_rx
  import vetra_pkg::*;
#(
  parameter int LMS_TIMEOUT = vetra_pkg::LMS_TIMEOUT
) (
  input  logic        clk_ser,
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic [7:0]  rx_data,
  input  logic [3:0]  rx_err,
  input  logic [5:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  output logic [6:0]  phase,
  output logic [5:0]  h1,
  output logic [5:0]  g1,
  output logic [5:0]  g2,
  output logic [3:0]  fast_pole,
  output logic [3:0]  slow_pole,
  output logic [6:0]  level,
  output logic [5:0]  s2d_trim,
  output logic [5:0]  summer_offset_even,
  output logic [5:0]  summer_offset_odd,
  output logic [5:0]  slicer_trim_even,
  output logic [5:0]  slicer_trim_error,
  output logic [5:0]  slicer_trim_odd,
  output logic        en,
  output logic        summer_en,
  output logic        s2d_en,
  output logic        s2d_cal,
  output logic        clk_en,
  output logic [1:0]  tx_mode,
  output logic        tx_idle,
  output logic        tx_level,
  output logic [15:0] word,
  output logic        word_valid,
  output logic        prbs_error,
  output logic        trained,
  output logic        cal_timeout,
  output logic        lms_timeout,
  output logic        phase_timeout,
  output logic        align_timeout,
  output logic        check_timeout,
  output logic [3:0]  step
);

  logic word_rst_n, ser_rst_n;

  vetra_reset_sync word_reset (.clk(clk_word), .rst_n(rst_n), .synced_n(word_rst_n));
  vetra_reset_sync ser_reset  (.clk(clk_ser),  .rst_n(rst_n), .synced_n(ser_rst_n));

  // deserialiser
  logic [15:0] raw, raw_previous;
  logic [7:0]  raw_error;

  vetra_deserialiser deserialiser (
    .clk_ser(clk_ser), .clk_word(clk_word), .ser_rst_n(ser_rst_n), .word_rst_n(word_rst_n),
    .rx_data(rx_data), .rx_err(rx_err), .raw(raw), .raw_error(raw_error)
  );

  // word validity: the slice's clocks ran for the last VALID_WORDS words
  logic [VALID_WORDS-2:0] clocks_history;

  always_ff @(posedge clk_word or negedge word_rst_n) begin
    if (!word_rst_n) begin
      raw_previous   <= '0;
      clocks_history <= '0;
      word_valid     <= 1'b0;
    end else begin
      raw_previous   <= raw;
      clocks_history <= {clocks_history, clk_en};
      word_valid     <= clk_en && (&clocks_history);
    end
  end

  // register block
  logic        train, idle_request, mission, errors_clear, manual, track_off, track_clear;
  logic [5:0]  h1_code, g1_code, g2_code;
  logic [6:0]  phase_target, phase_low, phase_high;
  logic [5:0]  dlev;
  logic [3:0]  slip;
  logic [7:0]  wake_wait;
  logic [15:0] status, errors, track;
  logic        aligned, first, lms_finish;
  logic [15:0] in_step;
  logic [8:0]  window_word;

  logic        search_write, track_write;
  logic [6:0]  search_value, track_value;
  logic        phase_write, h1_write, g1_write, g2_write, dlev_write, s2d_write, slip_write;
  logic [6:0]  phase_value;
  logic [5:0]  h1_value, g1_value, g2_value, dlev_value, s2d_value;
  logic [3:0]  slip_value;
  logic        slicer_trim_even_write, slicer_trim_odd_write, slicer_trim_error_write;
  logic        summer_offset_even_write, summer_offset_odd_write, s2d_cal_write;
  logic [5:0]  even_code, odd_code, error_code;

  assign manual = in_step[STEP_MANUAL];
  assign status = {4'd0, step, aligned, in_step[STEP_IDLE] || in_step[STEP_WAKE], check_timeout,
                   align_timeout, phase_timeout, lms_timeout, cal_timeout, trained};

  vetra_registers registers (
    .clk(clk_word), .rst_n(word_rst_n),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .manual(manual), .status(status), .errors(errors), .track(track),
    .phase_write(phase_write), .phase_value(phase_value),
    .h1_write(h1_write), .h1_value(h1_value),
    .g1_write(g1_write), .g1_value(g1_value),
    .g2_write(g2_write), .g2_value(g2_value),
    .dlev_write(dlev_write), .dlev_value(dlev_value),
    .s2d_trim_write(s2d_write || s2d_cal_write), .s2d_trim_value(s2d_write ? s2d_value : even_code),
    .summer_offset_even_write(summer_offset_even_write),
    .summer_offset_odd_write(summer_offset_odd_write),
    .slicer_trim_even_write(slicer_trim_even_write),
    .slicer_trim_odd_write(slicer_trim_odd_write),
    .slicer_trim_error_write(slicer_trim_error_write),
    .even_value(even_code), .odd_value(odd_code), .error_value(error_code),
    .slip_write(slip_write), .slip_value(slip_value),
    .train(train), .idle(idle_request), .mission(mission), .errors_clear(errors_clear),
    .track_off(track_off), .track_clear(track_clear),
    .phase_target(phase_target), .phase(phase), .phase_low(phase_low), .phase_high(phase_high),
    .h1(h1_code), .g1(g1_code), .g2(g2_code), .fast_pole(fast_pole), .slow_pole(slow_pole), .dlev(dlev),
    .s2d_trim(s2d_trim), .summer_offset_even(summer_offset_even),
    .summer_offset_odd(summer_offset_odd), .slicer_trim_even(slicer_trim_even),
    .slicer_trim_error(slicer_trim_error), .slicer_trim_odd(slicer_trim_odd),
    .slip(slip), .wake_wait(wake_wait)
  );

  // word alignment
  logic align_step, align_done;

  assign align_step = in_step[STEP_ALIGN];

  vetra_word_align word_align (
    .clk(clk_word), .rst_n(word_rst_n), .raw(raw), .raw_previous(raw_previous), .slip(slip),
    .start(first && align_step), .run(align_step), .valid(word_valid),
    .word(word), .slip_write(slip_write), .slip_value(slip_value), .done(align_done)
  );

  // PRBS7 checker; ERRORS counts only where the lane carries checked PRBS7
  logic checker_run, count_enable;

  assign checker_run  = word_valid && !in_step[STEP_IDLE];
  assign count_enable = in_step[STEP_CHECK] || in_step[STEP_MANUAL]
                     || (in_step[STEP_TRAINED] && !mission);

  vetra_prbs_checker prbs_checker (
    .clk(clk_word), .rst_n(word_rst_n), .raw(raw), .raw_previous(raw_previous),
    .run(checker_run), .count_enable(count_enable), .clear(errors_clear),
    .prbs_error(prbs_error), .errors(errors)
  );

  // offset calibration
  logic cal_done, cal_fail;

  vetra_calibration calibration (
    .clk(clk_word), .rst_n(word_rst_n), .in_step(in_step), .first(first),
    .raw(raw), .raw_error(raw_error),
    .slicer_trim_even(slicer_trim_even), .slicer_trim_odd(slicer_trim_odd),
    .slicer_trim_error(slicer_trim_error), .summer_offset_even(summer_offset_even),
    .summer_offset_odd(summer_offset_odd), .s2d_trim(s2d_trim),
    .slicer_trim_even_write(slicer_trim_even_write), .slicer_trim_odd_write(slicer_trim_odd_write),
    .slicer_trim_error_write(slicer_trim_error_write),
    .summer_offset_even_write(summer_offset_even_write),
    .summer_offset_odd_write(summer_offset_odd_write), .s2d_trim_write(s2d_cal_write),
    .even_code(even_code), .odd_code(odd_code), .error_code(error_code),
    .done(cal_done), .fail(cal_fail)
  );

  // phase search
  logic phase_search, phase_done, phase_fail;

  assign phase_search = in_step[STEP_PHASE] || in_step[STEP_PHASE2];

  vetra_phase_search phase_searcher (
    .clk(clk_word), .rst_n(word_rst_n), .start(first && phase_search), .run(phase_search),
    .low(phase_low), .high(phase_high), .target(phase_target), .phase(phase),
    .prbs_error(prbs_error), .valid(word_valid), .raw(raw), .raw_error(raw_error),
    .target_write(search_write), .target_value(search_value), .done(phase_done), .fail(phase_fail)
  );

  // phase tracking in TRAINED, with its reference taken in CHECK
  logic [5:0] track_level;
  logic [7:0] track_moves;
  logic       track_at_end, track_captured;

  vetra_phase_track phase_tracker (
    .clk(clk_word), .rst_n(word_rst_n), .restart(first && in_step[STEP_BIAS]),
    .capture_step(in_step[STEP_CHECK]), .capture_first(first && in_step[STEP_CHECK]),
    .track_step(in_step[STEP_TRAINED]), .track_first(first && in_step[STEP_TRAINED]),
    .enable(!track_off), .valid(word_valid), .raw(raw), .raw_error(raw_error),
    .last_previous(raw_previous[15]), .dlev(dlev), .phase(phase), .target(phase_target),
    .low(phase_low), .high(phase_high), .clear(track_clear),
    .target_write(track_write), .target_value(track_value), .level(track_level),
    .moves(track_moves), .at_end(track_at_end), .captured(track_captured)
  );

  // the search and the tracker run in different steps
  assign phase_write = search_write || track_write;
  assign phase_value = search_write ? search_value : track_value;
  assign track       = {track_captured, track_at_end, track_level, track_moves};

  // LMS
  logic lms_run, lms_settled, lms_pinned;

  assign lms_run = in_step[STEP_LMS] || in_step[STEP_REFINE];

  vetra_lms lms (
    .clk(clk_word), .rst_n(word_rst_n), .start(first && lms_run), .active(lms_run),
    .finish(lms_finish), .valid(word_valid),
    .window_word(window_word), .raw(raw), .raw_error(raw_error), .last_previous(raw_previous[15]),
    .fast_pole(fast_pole), .slow_pole(slow_pole), .h1(h1_code), .g1(g1_code), .g2(g2_code), .dlev(dlev),
    .s2d_trim(s2d_trim),
    .h1_write(h1_write), .h1_value(h1_value), .g1_write(g1_write), .g1_value(g1_value),
    .g2_write(g2_write), .g2_value(g2_value), .dlev_write(dlev_write), .dlev_value(dlev_value),
    .s2d_write(s2d_write), .s2d_value(s2d_value), .pinned(lms_pinned), .settled(lms_settled)
  );

  // The slice has no pin that turns the taps off, so their codes go to 0 instead.
  logic taps_en;

  assign h1 = taps_en ? h1_code : '0;
  assign g1 = taps_en ? g1_code : '0;
  assign g2 = taps_en ? g2_code : '0;

  // sequencer
  vetra_sequencer #(.LMS_TIMEOUT(LMS_TIMEOUT)) sequencer (
    .clk(clk_word), .rst_n(word_rst_n),
    .train(train), .idle_request(idle_request), .mission(mission), .wake_wait(wake_wait),
    .dlev(dlev), .track_level(track_level), .cal_done(cal_done), .cal_fail(cal_fail),
    .phase_done(phase_done), .phase_fail(phase_fail), .align_done(align_done),
    .lms_settled(lms_settled),
    .lms_pinned(lms_pinned), .prbs_error(prbs_error), .valid(word_valid),
    .step(step), .in_step(in_step), .first(first), .window_word(window_word),
    .lms_finish(lms_finish),
    .en(en), .summer_en(summer_en), .s2d_en(s2d_en), .s2d_cal(s2d_cal), .taps_en(taps_en),
    .clk_en(clk_en), .tx_mode(tx_mode), .tx_idle(tx_idle), .tx_level(tx_level), .level(level),
    .trained(trained), .cal_timeout(cal_timeout), .lms_timeout(lms_timeout),
    .phase_timeout(phase_timeout), .align_timeout(align_timeout), .check_timeout(check_timeout),
    .aligned(aligned)
  );

endmodule
