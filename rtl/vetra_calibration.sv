// Offset calibration: three walks serve the slicer, summer and S2D steps
module vetra_calibration
  import vetra_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,
  input  logic [15:0]       in_step,
  input  logic              first,
  input  logic [15:0]       raw,
  input  logic [7:0]        raw_error,
  input  logic signed [5:0] slicer_trim_even,
  input  logic signed [5:0] slicer_trim_odd,
  input  logic signed [5:0] slicer_trim_error,
  input  logic signed [5:0] summer_offset_even,
  input  logic signed [5:0] summer_offset_odd,
  input  logic signed [5:0] s2d_trim,
  output logic              slicer_trim_even_write,
  output logic              slicer_trim_odd_write,
  output logic              slicer_trim_error_write,
  output logic              summer_offset_even_write,
  output logic              summer_offset_odd_write,
  output logic              s2d_trim_write,
  output logic signed [5:0] even_code,
  output logic signed [5:0] odd_code,
  output logic signed [5:0] error_code,
  output logic              done,
  output logic              fail
);

  logic slicer, summer, s2d, active;
  logic [7:0] even_bits, odd_bits;

  assign slicer = in_step[STEP_SLICER_CAL];
  assign summer = in_step[STEP_SUMMER_CAL];
  assign s2d    = in_step[STEP_S2D_CAL];
  assign active = slicer || summer || s2d;

  always_comb begin
    for (int j = 0; j < 8; j++) begin
      even_bits[j] = raw[2*j];
      odd_bits[j]  = raw[2*j+1];
    end
  end

  // even walk: slicer trim, summer offset or S2D trim, always on even bits
  logic signed [5:0] even_start;
  logic even_write, even_done, even_fail;

  assign even_start = slicer ? slicer_trim_even : summer ? summer_offset_even : s2d_trim;

  vetra_trim_walk even_walk (
    .clk(clk), .rst_n(rst_n), .start(first && active), .run(active),
    .start_code(even_start), .low(-6'sd32), .high(6'sd31), .decisions(even_bits),
    .code(even_code), .write(even_write), .done(even_done), .fail(even_fail)
  );

  // odd walk: slicer trim or summer offset on odd bits
  logic signed [5:0] odd_start;
  logic odd_write, odd_done, odd_fail;

  assign odd_start = slicer ? slicer_trim_odd : summer_offset_odd;

  vetra_trim_walk odd_walk (
    .clk(clk), .rst_n(rst_n), .start(first && (slicer || summer)), .run(slicer || summer),
    .start_code(odd_start), .low(-6'sd32), .high(6'sd31), .decisions(odd_bits),
    .code(odd_code), .write(odd_write), .done(odd_done), .fail(odd_fail)
  );

  // error walk: error-slicer trim on the error bits, in the slicer step and again in the summer step
  // The summer walks move the even summer for the even data slicer alone, and the slicer step
  // trims at vdd rather than the mission common mode. So the error walk runs once more, from its
  // first code, after both summer walks are done.
  logic error_write, error_done, error_fail;
  logic error_pending, error_again, error_start;

  assign error_start = (first && slicer) || (summer && error_pending && even_done && odd_done);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      error_pending <= 1'b0;
      error_again   <= 1'b0;
    end else if (first && summer) begin
      error_pending <= 1'b1;
      error_again   <= 1'b0;
    end else if (!summer) begin
      error_pending <= 1'b0;
      error_again   <= 1'b0;
    end else if (error_start) begin
      error_pending <= 1'b0;
      error_again   <= 1'b1;
    end
  end

  vetra_trim_walk error_walk (
    .clk(clk), .rst_n(rst_n), .start(error_start), .run(slicer || error_again),
    .start_code(slicer_trim_error), .low(-6'sd32), .high(6'sd31), .decisions(raw_error),
    .code(error_code), .write(error_write), .done(error_done), .fail(error_fail)
  );

  // Done and fail are read from the second word of a step, once every walk has started.
  assign slicer_trim_even_write   = slicer && even_write;
  assign slicer_trim_odd_write    = slicer && odd_write;
  assign slicer_trim_error_write  = (slicer || error_again) && error_write;
  assign summer_offset_even_write = summer && even_write;
  assign summer_offset_odd_write  = summer && odd_write;
  assign s2d_trim_write           = s2d && even_write;

  assign done = !first && (slicer ? even_done && odd_done && error_done
                         : summer ? even_done && odd_done && error_again && error_done
                         : s2d && even_done);
  assign fail = !first && (slicer ? even_fail || odd_fail || error_fail
                         : summer ? even_fail || odd_fail || (error_again && error_fail)
                         : s2d && even_fail);

endmodule
