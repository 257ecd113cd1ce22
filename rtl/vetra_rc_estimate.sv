// Digital estimate of one RC tap state: an IIR over the decisions with a decay of 1 - 2^-shift per
// UI, whose sign is given at the even bits of each word. Sixteen chained steps do not fit one word
// clock, so the state at word boundaries is carried by a look-ahead loop (one constant multiply and
// a weighted sum of the word's bits), and the values inside a word are recomputed from it by a
// chain of one step a stage. The signs come out RC_LATENCY words after the word goes in, and the
// whole pipeline holds while enable is low.
module vetra_rc_estimate
  import vetra_pkg::*;
#(
  parameter bit SLOW = 1'b0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [3:0]  pole,
  input  logic [15:0] bits,
  output logic [7:0]  positive
);

  localparam int WIDTH  = RC_FRACTION + 2;
  localparam int STAGES = 16;

  function automatic logic [16*WIDTH-1:0] weights(input int shift);
    for (int j = 0; j < 16; j++) weights[j*WIDTH +: WIDTH] = WIDTH'(rc_weight(shift, j));
  endfunction

  localparam logic [16*WIDTH-1:0] WEIGHTS1 = weights(1);
  localparam logic [16*WIDTH-1:0] WEIGHTS2 = weights(2);
  localparam logic [16*WIDTH-1:0] WEIGHTS3 = weights(3);
  localparam logic [16*WIDTH-1:0] WEIGHTS4 = weights(4);
  localparam logic [16*WIDTH-1:0] WEIGHTS5 = weights(5);
  localparam logic [8:0] DECAY1 = 9'(rc_word_decay(1));
  localparam logic [8:0] DECAY2 = 9'(rc_word_decay(2));
  localparam logic [8:0] DECAY3 = 9'(rc_word_decay(3));
  localparam logic [8:0] DECAY4 = 9'(rc_word_decay(4));
  localparam logic [8:0] DECAY5 = 9'(rc_word_decay(5));

  // Shift from the pole code, registered here so that the pole register's decode stays out of
  // the datapath. A pole change therefore takes effect one word later.
  logic [2:0]              shift;
  logic [16*WIDTH-1:0]     weight;
  logic signed [WIDTH-1:0] drive;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      shift <= SLOW ? 3'd2 : 3'd1;
      drive <= WIDTH'(1) << (RC_FRACTION - (SLOW ? 2 : 1));
    end else begin
      shift <= SLOW ? 3'd2 + {1'b0, pole[3:2]} : 3'd1 + {2'b0, pole[3]};
      drive <= WIDTH'(1) << (RC_FRACTION - (SLOW ? 2 + pole[3:2] : 1 + pole[3]));
    end
  end

  // the weights are registered for the same reason, a word after the shift
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      weight <= SLOW ? WEIGHTS2 : WEIGHTS1;
    else
      case (shift)
        3'd1:    weight <= WEIGHTS1;
        3'd2:    weight <= WEIGHTS2;
        3'd3:    weight <= WEIGHTS3;
        3'd4:    weight <= WEIGHTS4;
        default: weight <= WEIGHTS5;
      endcase
  end

  // registers
  logic [15:0]               held, held_partial, held_sum;
  logic [4*WIDTH-1:0]        partial, partial_next;
  logic signed [WIDTH-1:0]   word_sum, word_sum_next, boundary, boundary_next;
  logic signed [WIDTH+8:0]   product;
  logic [STAGES*WIDTH-1:0]   chain_value, chain_value_next;
  logic [STAGES*16-1:0]      chain_bits, chain_bits_next;
  logic [STAGES*8-1:0]       chain_signs, chain_signs_next;
  logic                      last_sign_previous;

  // word sum in two stages
  always_comb begin
    logic signed [WIDTH-1:0] sum;

    word_sum_next = '0;
    for (int i = 0; i < 4; i++) begin
      sum = '0;
      for (int j = 0; j < 4; j++)
        sum = held[4*i+j] ? sum + $signed(weight[(4*i+j)*WIDTH +: WIDTH])
                          : sum - $signed(weight[(4*i+j)*WIDTH +: WIDTH]);
      partial_next[i*WIDTH +: WIDTH] = sum;
      word_sum_next = word_sum_next + $signed(partial[i*WIDTH +: WIDTH]);
    end
  end

  // Boundary loop: state after the last bit of each word. Each decay is a constant multiply,
  // so the loop holds a few shifted adds rather than a full multiplier.
  always_comb begin
    case (shift)
      3'd1:    product = boundary * $signed({1'b0, DECAY1});
      3'd2:    product = boundary * $signed({1'b0, DECAY2});
      3'd3:    product = boundary * $signed({1'b0, DECAY3});
      3'd4:    product = boundary * $signed({1'b0, DECAY4});
      default: product = boundary * $signed({1'b0, DECAY5});
    endcase
    boundary_next = WIDTH'(product >>> 8) + word_sum;
  end

  // chain inside the word, one step a stage; the sign after every even bit is kept
  always_comb begin
    logic signed [WIDTH-1:0] value;
    logic [15:0]             rest;
    logic [7:0]              signs;

    for (int k = 0; k < STAGES; k++) begin
      value = k == 0 ? boundary : $signed(chain_value[(k-1)*WIDTH +: WIDTH]);
      rest  = k == 0 ? held_sum : chain_bits[(k-1)*16 +: 16];
      signs = k == 0 ? '0 : chain_signs[(k-1)*8 +: 8];
      value = value - (value >>> shift) + (rest[k] ? drive : -drive);
      if (k % 2 == 0) signs[k/2] = value >= 0;
      chain_value_next[k*WIDTH +: WIDTH] = value;
      chain_bits_next[k*16 +: 16]        = rest;
      chain_signs_next[k*8 +: 8]         = signs;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held               <= '0;
      held_partial       <= '0;
      held_sum           <= '0;
      partial            <= '0;
      word_sum           <= '0;
      boundary           <= '0;
      chain_value        <= '0;
      chain_bits         <= '0;
      chain_signs        <= '0;
      last_sign_previous <= 1'b1;
    end else if (enable) begin
      held               <= bits;
      held_partial       <= held;
      held_sum           <= held_partial;
      partial            <= partial_next;
      word_sum           <= word_sum_next;
      boundary           <= boundary_next;
      chain_value        <= chain_value_next;
      chain_bits         <= chain_bits_next;
      chain_signs        <= chain_signs_next;
      // the sign after bit 14 of one word is the estimate at bit 0 of the next
      last_sign_previous <= chain_signs[STAGES*8-1];
    end
  end

  assign positive = {chain_signs[(STAGES-1)*8 +: 7], last_sign_previous};

endmodule
