// Register block on the word clock, read combinationally. Codes owned by the sequencer take port writes only in MANUAL;
// the phase output follows the PHASE register one code per word clock, so a write never jumps the
// cell's trim.
module vetra_registers
  import vetra_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,
  input  logic [5:0]        addr,
  input  logic [15:0]       wdata,
  input  logic              we,
  output logic [15:0]       rdata,

  input  logic              manual,
  input  logic [15:0]       status,
  input  logic [15:0]       errors,
  input  logic [15:0]       track,

  // engine writes
  input  logic              phase_write,
  input  logic [6:0]        phase_value,
  input  logic              h1_write,
  input  logic [5:0]        h1_value,
  input  logic              g1_write,
  input  logic [5:0]        g1_value,
  input  logic              g2_write,
  input  logic [5:0]        g2_value,
  input  logic              dlev_write,
  input  logic [5:0]        dlev_value,
  input  logic              s2d_trim_write,
  input  logic [5:0]        s2d_trim_value,
  input  logic              summer_offset_even_write,
  input  logic              summer_offset_odd_write,
  input  logic              slicer_trim_even_write,
  input  logic              slicer_trim_odd_write,
  input  logic              slicer_trim_error_write,
  input  logic [5:0]        even_value,
  input  logic [5:0]        odd_value,
  input  logic [5:0]        error_value,
  input  logic              slip_write,
  input  logic [3:0]        slip_value,

  // register contents
  output logic              train,
  output logic              idle,
  output logic              mission,
  output logic              errors_clear,
  output logic              track_off,
  output logic              track_clear,
  output logic [6:0]        phase_target,
  output logic [6:0]        phase,
  output logic [6:0]        phase_low,
  output logic [6:0]        phase_high,
  output logic [5:0]        h1,
  output logic [5:0]        g1,
  output logic [5:0]        g2,
  output logic [3:0]        fast_pole,
  output logic [3:0]        slow_pole,
  output logic [5:0]        dlev,
  output logic [5:0]        s2d_trim,
  output logic [5:0]        summer_offset_even,
  output logic [5:0]        summer_offset_odd,
  output logic [5:0]        slicer_trim_even,
  output logic [5:0]        slicer_trim_error,
  output logic [5:0]        slicer_trim_odd,
  output logic [3:0]        slip,
  output logic [7:0]        wake_wait
);

  assign errors_clear = we && addr == ADDR_ERRORS;
  assign track_clear  = we && addr == ADDR_TRACK;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      train              <= 1'b1;
      idle               <= 1'b0;
      mission            <= 1'b0;
      track_off          <= 1'b0;
      phase_target       <= PHASE_CENTRE;
      phase              <= PHASE_CENTRE;
      phase_low          <= 7'd0;
      phase_high         <= 7'd127;
      h1                 <= PRESET_H1;
      g1                 <= PRESET_G1;
      g2                 <= PRESET_G2;
      fast_pole          <= PRESET_FAST_POLE;
      slow_pole          <= PRESET_SLOW_POLE;
      dlev               <= PRESET_LEVEL;
      s2d_trim           <= '0;
      summer_offset_even <= '0;
      summer_offset_odd  <= '0;
      slicer_trim_even   <= '0;
      slicer_trim_error  <= '0;
      slicer_trim_odd    <= '0;
      slip               <= '0;
      wake_wait          <= PRESET_WAKE_WAIT;
    end else begin
      // free registers
      if (we)
        case (addr)
          ADDR_CTRL: begin
            train     <= wdata[0];
            idle      <= wdata[1];
            mission   <= wdata[2];
            track_off <= wdata[3];
          end
          ADDR_PHASE_RANGE: begin
            phase_low  <= wdata[6:0];
            phase_high <= wdata[14:8];
          end
          ADDR_POLES: begin
            fast_pole <= wdata[3:0];
            slow_pole <= wdata[7:4];
          end
          ADDR_WAKE_WAIT: wake_wait <= wdata[7:0];
          default: ;
        endcase

      // owned codes: the port in MANUAL, else the engines
      if (we && manual)
        case (addr)
          ADDR_PHASE:              phase_target       <= wdata[6:0];
          ADDR_H1:                 h1                 <= wdata[5:0];
          ADDR_G1:                 g1                 <= wdata[5:0];
          ADDR_G2:                 g2                 <= wdata[5:0];
          ADDR_LEVEL:              dlev               <= wdata[5:0];
          ADDR_S2D_TRIM:           s2d_trim           <= wdata[5:0];
          ADDR_SUMMER_OFFSET_EVEN: summer_offset_even <= wdata[5:0];
          ADDR_SUMMER_OFFSET_ODD:  summer_offset_odd  <= wdata[5:0];
          ADDR_SLICER_TRIM_EVEN:   slicer_trim_even   <= wdata[5:0];
          ADDR_SLICER_TRIM_ERROR:  slicer_trim_error  <= wdata[5:0];
          ADDR_SLICER_TRIM_ODD:    slicer_trim_odd    <= wdata[5:0];
          ADDR_SLIP:               slip               <= wdata[3:0];
          default: ;
        endcase
      if (phase_write)              phase_target       <= phase_value;
      if (h1_write)                 h1                 <= h1_value;
      if (g1_write)                 g1                 <= g1_value;
      if (g2_write)                 g2                 <= g2_value;
      if (dlev_write)               dlev               <= dlev_value;
      if (s2d_trim_write)           s2d_trim           <= s2d_trim_value;
      if (summer_offset_even_write) summer_offset_even <= even_value;
      if (summer_offset_odd_write)  summer_offset_odd  <= odd_value;
      if (slicer_trim_even_write)   slicer_trim_even   <= even_value;
      if (slicer_trim_error_write)  slicer_trim_error  <= error_value;
      if (slicer_trim_odd_write)    slicer_trim_odd    <= odd_value;
      if (slip_write)               slip               <= slip_value;

      // phase output, one code a word toward the register
      if (phase < phase_target)      phase <= phase + 7'd1;
      else if (phase > phase_target) phase <= phase - 7'd1;
    end
  end

  // read port, combinational from addr
  always_comb begin
    case (addr)
      ADDR_CTRL:               rdata = {12'd0, track_off, mission, idle, train};
      ADDR_STATUS:             rdata = status;
      ADDR_ERRORS:             rdata = errors;
      ADDR_PHASE:              rdata = {9'd0, phase_target};
      ADDR_PHASE_RANGE:        rdata = {1'b0, phase_high, 1'b0, phase_low};
      ADDR_H1:                 rdata = {10'd0, h1};
      ADDR_G1:                 rdata = {10'd0, g1};
      ADDR_G2:                 rdata = {10'd0, g2};
      ADDR_POLES:              rdata = {8'd0, slow_pole, fast_pole};
      ADDR_LEVEL:              rdata = {10'd0, dlev};
      ADDR_S2D_TRIM:           rdata = {10'd0, s2d_trim};
      ADDR_SUMMER_OFFSET_EVEN: rdata = {10'd0, summer_offset_even};
      ADDR_SUMMER_OFFSET_ODD:  rdata = {10'd0, summer_offset_odd};
      ADDR_SLICER_TRIM_EVEN:   rdata = {10'd0, slicer_trim_even};
      ADDR_SLICER_TRIM_ERROR:  rdata = {10'd0, slicer_trim_error};
      ADDR_SLICER_TRIM_ODD:    rdata = {10'd0, slicer_trim_odd};
      ADDR_SLIP:               rdata = {12'd0, slip};
      ADDR_WAKE_WAIT:          rdata = {8'd0, wake_wait};
      ADDR_TRACK:              rdata = track;
      default:                 rdata = '0;
    endcase
  end

endmodule
