// Constants and helpers shared by the VETRA transmit and receive logic
package vetra_pkg;

  // boundary word for word alignment (its 16 rotations differ)
  localparam logic [15:0] BOUNDARY = 16'hF0CA;

  // presets from the channel model at tt
  localparam logic [5:0] PRESET_H1        = 6'd6;
  localparam logic [5:0] PRESET_G1        = 6'd6;
  localparam logic [5:0] PRESET_G2        = 6'd28;
  localparam logic [3:0] PRESET_FAST_POLE = 4'd0;
  localparam logic [3:0] PRESET_SLOW_POLE = 4'd6;
  localparam logic [5:0] PRESET_LEVEL     = 6'd34;
  localparam logic [6:0] PHASE_CENTRE     = 7'd64;

  // word clocks from wake to ungating, longer than the bias wake time (19 to 36 ns)
  localparam logic [7:0] PRESET_WAKE_WAIT = 8'd32;

  // transmitter modes
  localparam logic [1:0] MODE_PRBS     = 2'd0;
  localparam logic [1:0] MODE_STATIC   = 2'd1;
  localparam logic [1:0] MODE_BOUNDARY = 2'd2;
  localparam logic [1:0] MODE_MISSION  = 2'd3;

  // sequencer steps
  localparam logic [3:0] STEP_BIAS       = 4'd0;
  localparam logic [3:0] STEP_SLICER_CAL = 4'd1;
  localparam logic [3:0] STEP_SUMMER_CAL = 4'd2;
  localparam logic [3:0] STEP_S2D_CAL    = 4'd3;
  localparam logic [3:0] STEP_PHASE      = 4'd4;
  localparam logic [3:0] STEP_ALIGN      = 4'd5;
  localparam logic [3:0] STEP_LMS        = 4'd6;
  localparam logic [3:0] STEP_PHASE2     = 4'd7;
  localparam logic [3:0] STEP_REFINE     = 4'd8;
  localparam logic [3:0] STEP_CHECK      = 4'd9;
  localparam logic [3:0] STEP_TRAINED    = 4'd10;
  localparam logic [3:0] STEP_IDLE       = 4'd11;
  localparam logic [3:0] STEP_WAKE       = 4'd12;
  localparam logic [3:0] STEP_MANUAL     = 4'd13;
  localparam logic [3:0] STEP_FAILED     = 4'd14;

  // step lengths and time-outs in word clocks
  localparam int BIAS_WORDS       = 64;
  localparam int BIAS_GATED_WORDS = 16;
  localparam int CAL_TIMEOUT      = 4096;
  localparam int PHASE_TIMEOUT    = 16384;
  localparam int ALIGN_TIMEOUT    = 1024;
  localparam int LMS_TIMEOUT      = 32768;
  localparam int CHECK_TIMEOUT    = 8192;
  localparam int CHECK_WORDS      = 1024;

  // Words between a code or level change and the first raw word decided with it. It covers the
  // register, the slice's own one or two 1.5 GHz cycles and the deserialiser, with a word to spare.
  localparam int DECISION_LATENCY = 4;

  // words of known clocks before the received word counts as valid
  localparam int VALID_WORDS = 4;

  // checker pipeline from raw word to prbs_error
  localparam int CHECK_LATENCY = 2;

  // calibration walk
  localparam int WALK_WORDS = 32;

  // phase search
  localparam int PHASE_SETTLE_WORDS = 2;
  localparam int PHASE_COUNT_WORDS  = 32;
  // counts of the cursor above the level, over 32 words, that tell two codes apart
  localparam int HEIGHT_SPREAD      = 8;

  // word alignment
  localparam int ALIGN_WAIT_WORDS  = 2;
  localparam int ALIGN_MATCH_WORDS = 8;

  // LMS
  localparam int LMS_WINDOW_WORDS   = 256;
  localparam int LMS_SKIP_WORDS     = DECISION_LATENCY + 2;
  localparam int LMS_WARM_WORDS     = 16;
  localparam int LMS_THRESHOLD      = 16;
  localparam int LMS_BLOCK_WORDS    = 64;
  localparam int LMS_PIN_WORDS      = 64;
  localparam int LMS_SETTLED_BLOCKS = 4;
  localparam int DC_THRESHOLD       = 64;

  // phase tracking: reference over CHECK, sums in qualifying bits and used bits
  localparam int TRACK_CAPTURE_SKIP    = 12;
  localparam int TRACK_CAPTURE_WORDS   = 512;
  localparam int TRACK_CAPTURE_LEAST   = 256;
  localparam int TRACK_SKIP_WORDS      = 16;
  localparam int TRACK_MOVE_WAIT       = DECISION_LATENCY + 1;
  localparam int TRACK_THRESHOLD       = 128;
  localparam int TRACK_LEVEL_THRESHOLD = 256;

  // RC state estimates: fraction bits, word and pipeline latency
  localparam int RC_FRACTION = 10;
  localparam int RC_LATENCY  = 19;

  // register addresses
  localparam logic [5:0] ADDR_CTRL               = 6'h00;
  localparam logic [5:0] ADDR_STATUS             = 6'h01;
  localparam logic [5:0] ADDR_ERRORS             = 6'h02;
  localparam logic [5:0] ADDR_PHASE              = 6'h03;
  localparam logic [5:0] ADDR_PHASE_RANGE        = 6'h04;
  localparam logic [5:0] ADDR_H1                 = 6'h05;
  localparam logic [5:0] ADDR_G1                 = 6'h06;
  localparam logic [5:0] ADDR_G2                 = 6'h07;
  localparam logic [5:0] ADDR_POLES              = 6'h08;
  localparam logic [5:0] ADDR_LEVEL              = 6'h09;
  localparam logic [5:0] ADDR_S2D_TRIM           = 6'h0A;
  localparam logic [5:0] ADDR_SUMMER_OFFSET_EVEN = 6'h0B;
  localparam logic [5:0] ADDR_SUMMER_OFFSET_ODD  = 6'h0C;
  localparam logic [5:0] ADDR_SLICER_TRIM_EVEN   = 6'h0D;
  localparam logic [5:0] ADDR_SLICER_TRIM_ERROR  = 6'h0E;
  localparam logic [5:0] ADDR_SLICER_TRIM_ODD    = 6'h0F;
  localparam logic [5:0] ADDR_SLIP               = 6'h10;
  localparam logic [5:0] ADDR_WAKE_WAIT          = 6'h11;
  localparam logic [5:0] ADDR_TRACK              = 6'h12;

  // Weight of bit `position` of a word in the estimate after the word's last bit, and the decay
  // over a whole word in 1/256. Both are evaluated at elaboration only.
  function automatic int rc_weight(input int shift, input int position);
    longint value;
    value = longint'(1) << (RC_FRACTION - shift + 24);
    for (int i = position; i < 15; i++) value = value - (value >>> shift);
    return int'((value + (longint'(1) << 23)) >>> 24);
  endfunction

  function automatic int rc_word_decay(input int shift);
    longint value;
    value = longint'(1) << 32;
    for (int i = 0; i < 16; i++) value = value - (value >>> shift);
    return int'((value + (longint'(1) << 23)) >>> 24);
  endfunction

endpackage
