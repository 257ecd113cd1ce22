// Training sequencer. Each step has its own time-out in word clocks and sets the slice's
// enables and the far transmitter's mode; any time-out sets its sticky flag and ends in FAILED.
// Clearing CTRL.train holds everything in MANUAL, and setting it again restarts from BIAS.
// summer_en and s2d_en are the summers' and the S2D's own enables, so they fall with en.
module vetra_sequencer
  import vetra_pkg::*;
#(
  parameter int LMS_TIMEOUT = vetra_pkg::LMS_TIMEOUT
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        train,
  input  logic        idle_request,
  input  logic        mission,
  input  logic [7:0]  wake_wait,
  input  logic [5:0]  dlev,
  input  logic [5:0]  track_level,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        phase_done,
  input  logic        phase_fail,
  input  logic        align_done,
  input  logic        lms_settled,
  input  logic        lms_pinned,
  input  logic        prbs_error,
  input  logic        valid,
  output logic [3:0]  step,
  output logic [15:0] in_step,
  output logic        first,
  output logic [8:0]  window_word,
  output logic        lms_finish,
  output logic        en,
  output logic        summer_en,
  output logic        s2d_en,
  output logic        s2d_cal,
  output logic        taps_en,
  output logic        clk_en,
  output logic [1:0]  tx_mode,
  output logic        tx_idle,
  output logic        tx_level,
  output logic [6:0]  level,
  output logic        trained,
  output logic        cal_timeout,
  output logic        lms_timeout,
  output logic        phase_timeout,
  output logic        align_timeout,
  output logic        check_timeout,
  output logic        aligned
);

  localparam int LONGEST = LMS_TIMEOUT > PHASE_TIMEOUT ? LMS_TIMEOUT : PHASE_TIMEOUT;
  localparam int COUNT_WIDTH = $clog2(LONGEST + 1);

  logic [8:0]             words, words_next;
  logic [3:0]             next;
  logic                   train_previous, restart;
  logic [10:0]            clean_words;

  // flags raised by this transition
  logic set_cal, set_lms, set_phase, set_align, set_check, set_trained, set_aligned;

  // Words left of the step's own time-out or length. The count is loaded in the step's first
  // word from the registered step, which keeps the next-state logic out of its path.
  logic [COUNT_WIDTH-1:0] left, length;
  logic                   left_zero, at_limit;

  always_comb begin
    case (step)
      STEP_BIAS:                                      length = COUNT_WIDTH'(BIAS_WORDS);
      STEP_SLICER_CAL, STEP_SUMMER_CAL, STEP_S2D_CAL: length = COUNT_WIDTH'(CAL_TIMEOUT);
      STEP_PHASE, STEP_PHASE2:                        length = COUNT_WIDTH'(PHASE_TIMEOUT);
      STEP_ALIGN:                                     length = COUNT_WIDTH'(ALIGN_TIMEOUT);
      STEP_LMS, STEP_REFINE:                          length = COUNT_WIDTH'(LMS_TIMEOUT);
      STEP_CHECK:                                     length = COUNT_WIDTH'(CHECK_TIMEOUT);
      default:                                        length = '1;
    endcase
  end

  assign at_limit = !first && left_zero;

  assign restart = train && !train_previous;

  // An engine's done and fail are stale in the first word of a step, before its start clears them.
  logic cal_ended, cal_failed, phase_ended, phase_failed, align_ended, lms_ended, lms_stuck;

  assign cal_ended    = !first && cal_done;
  assign cal_failed   = !first && cal_fail;
  assign phase_ended  = !first && phase_done;
  assign phase_failed = !first && phase_fail;
  assign align_ended  = !first && align_done;
  assign lms_ended    = !first && lms_settled;
  assign lms_stuck    = !first && lms_pinned;

  always_comb begin
    next        = step;
    set_cal     = 1'b0;
    set_lms     = 1'b0;
    set_phase   = 1'b0;
    set_align   = 1'b0;
    set_check   = 1'b0;
    set_trained = 1'b0;
    set_aligned = 1'b0;

    if (!train) begin
      next = STEP_MANUAL;
    end else if (restart) begin
      next = STEP_BIAS;
    end else begin
      case (step)
        STEP_BIAS:
          if (at_limit) next = STEP_SLICER_CAL;

        STEP_SLICER_CAL, STEP_SUMMER_CAL, STEP_S2D_CAL:
          if (cal_failed || (!cal_ended && at_limit)) begin
            next    = STEP_FAILED;
            set_cal = 1'b1;
          end else if (cal_ended) begin
            next = step == STEP_SLICER_CAL ? STEP_SUMMER_CAL
                 : step == STEP_SUMMER_CAL ? STEP_S2D_CAL : STEP_PHASE;
          end

        STEP_PHASE, STEP_PHASE2:
          if (phase_failed || (!phase_ended && at_limit)) begin
            next      = STEP_FAILED;
            set_phase = 1'b1;
          end else if (phase_ended) begin
            next = step == STEP_PHASE ? STEP_ALIGN : STEP_REFINE;
          end

        STEP_ALIGN:
          if (align_ended) begin
            next        = STEP_LMS;
            set_aligned = 1'b1;
          end else if (at_limit) begin
            next      = STEP_FAILED;
            set_align = 1'b1;
          end

        // pinned is tested before settled
        STEP_LMS, STEP_REFINE:
          if (lms_stuck || (!lms_ended && at_limit)) begin
            next    = STEP_FAILED;
            set_lms = 1'b1;
          end else if (lms_ended) begin
            next = step == STEP_LMS ? STEP_PHASE2 : STEP_CHECK;
          end

        STEP_CHECK:
          if (clean_words == 11'(CHECK_WORDS)) begin
            next        = STEP_TRAINED;
            set_trained = 1'b1;
          end else if (at_limit) begin
            next      = STEP_FAILED;
            set_check = 1'b1;
          end

        STEP_TRAINED:
          if (idle_request) next = STEP_IDLE;

        STEP_IDLE:
          if (!idle_request) next = STEP_WAKE;

        STEP_WAKE:
          if (words + 9'd1 >= {1'b0, wake_wait}) next = STEP_TRAINED;

        STEP_MANUAL:
          next = STEP_MANUAL;

        default:
          next = STEP_FAILED;
      endcase
    end
  end

  // the same condition as the LMS steps' exit to the next step, kept out of the next-state logic
  assign lms_finish = (in_step[STEP_LMS] || in_step[STEP_REFINE]) && train && !restart && !lms_stuck
                   && lms_ended;

  assign words_next = next != step ? '0 : words + 9'd1;

  // state, counters and flags
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step           <= STEP_BIAS;
      in_step        <= 16'(1) << STEP_BIAS;
      first          <= 1'b1;
      words          <= '0;
      left           <= '0;
      left_zero      <= 1'b0;
      train_previous <= 1'b1;
      clean_words    <= '0;
      trained        <= 1'b0;
      cal_timeout    <= 1'b0;
      lms_timeout    <= 1'b0;
      phase_timeout  <= 1'b0;
      align_timeout  <= 1'b0;
      check_timeout  <= 1'b0;
      aligned        <= 1'b0;
    end else begin
      step           <= next;
      in_step        <= 16'(1) << next;
      first          <= next != step;
      words          <= words_next;
      left           <= first ? length - COUNT_WIDTH'(2) : left_zero ? left : left - 1'b1;
      left_zero      <= first ? length == COUNT_WIDTH'(2) : left_zero || left == COUNT_WIDTH'(1);
      train_previous <= train;

      if (step != STEP_CHECK || next != step)
        clean_words <= '0;
      else if (valid)
        clean_words <= prbs_error ? 11'd0 : clean_words + 11'd1;

      if (restart) begin
        trained       <= 1'b0;
        cal_timeout   <= 1'b0;
        lms_timeout   <= 1'b0;
        phase_timeout <= 1'b0;
        align_timeout <= 1'b0;
        check_timeout <= 1'b0;
        aligned       <= 1'b0;
      end else begin
        trained       <= trained || set_trained;
        cal_timeout   <= cal_timeout || set_cal;
        lms_timeout   <= lms_timeout || set_lms;
        phase_timeout <= phase_timeout || set_phase;
        align_timeout <= align_timeout || set_align;
        check_timeout <= check_timeout || set_check;
        aligned       <= aligned || set_aligned;
      end
    end
  end

  // The LMS windows follow the step's own word count, so the level output and the bits that
  // the LMS uses stay in step without a handshake.
  assign window_word = words;

  // outputs, registered with the step they belong to
  logic [6:0] plus_level, minus_level;

  assign plus_level  = {1'b0, dlev};
  assign minus_level = -{1'b0, dlev};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en        <= 1'b0;
      summer_en <= 1'b0;
      s2d_en    <= 1'b0;
      s2d_cal   <= 1'b0;
      taps_en   <= 1'b0;
      clk_en    <= 1'b0;
      tx_mode   <= MODE_PRBS;
      tx_idle   <= 1'b0;
      tx_level  <= 1'b0;
      level     <= '0;
    end else if (next != STEP_MANUAL) begin
      en        <= 1'b1;
      summer_en <= 1'b1;
      s2d_en    <= 1'b1;
      s2d_cal   <= 1'b0;
      taps_en   <= 1'b1;
      clk_en    <= 1'b1;
      tx_mode   <= MODE_PRBS;
      tx_idle   <= 1'b0;
      tx_level  <= 1'b0;
      level     <= plus_level;
      case (next)
        STEP_BIAS: begin
          taps_en <= 1'b0;
          clk_en  <= words_next >= 9'(BIAS_GATED_WORDS);
        end
        STEP_SLICER_CAL: begin
          summer_en <= 1'b0;
          taps_en   <= 1'b0;
          level     <= '0;
        end
        STEP_SUMMER_CAL: begin
          s2d_en  <= 1'b0;
          taps_en <= 1'b0;
          level   <= '0;
        end
        STEP_S2D_CAL: begin
          s2d_cal <= 1'b1;
          taps_en <= 1'b0;
          tx_mode <= MODE_STATIC;
          level   <= '0;
        end
        STEP_ALIGN:
          tx_mode <= MODE_BOUNDARY;
        STEP_LMS, STEP_REFINE:
          level <= words_next[8] ? minus_level : plus_level;
        STEP_TRAINED: begin
          tx_mode <= mission ? MODE_MISSION : MODE_PRBS;
          level   <= {1'b0, track_level};
        end
        STEP_IDLE: begin
          en        <= 1'b0;
          summer_en <= 1'b0;
          s2d_en    <= 1'b0;
          clk_en    <= 1'b0;
          tx_idle   <= 1'b1;
          tx_mode   <= mission ? MODE_MISSION : MODE_PRBS;
          level     <= {1'b0, track_level};
        end
        STEP_WAKE: begin
          clk_en  <= 1'b0;
          tx_mode <= mission ? MODE_MISSION : MODE_PRBS;
          level   <= {1'b0, track_level};
        end
        default: ;
      endcase
    end
  end

endmodule
