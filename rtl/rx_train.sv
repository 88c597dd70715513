// Training sequencer
module rx_train (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        enable,
  input  logic [79:0] timeouts,
  input  logic [7:0]  pins,
  input  logic [19:0] trim_pins,
  input  logic [3:0]  settle,
  input  logic [15:0] err,
  input  logic        calibrated,
  input  logic        cal_failed,
  input  logic        cdr_locked,
  input  logic        adapted,
  input  logic        prbs_passed,
  input  logic        vga_up,
  input  logic        vga_down,
  input  logic [2:0]  ctle,
  input  logic [2:0]  ctle_limit,
  input  logic [5:0]  d,
  input  logic [5:0]  d_target,
  output logic [2:0]  stage,
  output logic [1:0]  state,
  output logic        done,
  output logic        timeout,
  output logic        stage_start,
  output logic        expiring,
  output logic        training_start,
  output logic        calibrating,
  output logic        tracking,
  output logic        adapting,
  output logic        checking,
  output logic        zero,
  output logic        acquiring_next,
  output logic [3:0]  vga,
  output logic        shrink,
  output logic [2:0]  ctle_raise
);

  localparam logic [1:0] IDLE = 2'd0, RUN = 2'd1, DONE = 2'd2, TIMEOUT = 2'd3;
  localparam int PIN_VGA = 0, PIN_D = 3, PIN_H1 = 4, PIN_PI = 6;

  // Coarse gain: about one sample in eight above 3d
  localparam int GAIN_CYCLES = 16;
  localparam int GAIN_TARGET = 32;
  localparam int GAIN_TOLERANCE = 8;
  localparam int SHRINK_LIMIT = 12;

  logic [15:0] elapsed;
  logic [15:0] limit;
  logic        skip, finished;
  logic [4:0]  gain_cycle;
  logic signed [1:0] gain_heading;
  logic [1:0]  gain_turns;
  logic        gain_done;
  logic [3:0]  shrunk;
  logic [4:0]  ones;
  logic signed [9:0] headroom, shortfall;

  always_comb
    case (stage)
      3'd1:    limit = timeouts[15:0];
      3'd2:    limit = timeouts[31:16];
      3'd3:    limit = timeouts[47:32];
      3'd4:    limit = timeouts[63:48];
      default: limit = timeouts[79:64];
    endcase

  // Skip a stage whose codes are all pinned
  always_comb
    case (stage)
      3'd1:    skip = &trim_pins;
      3'd2:    skip = pins[PIN_VGA];
      3'd3:    skip = pins[PIN_PI];
      3'd4:    skip = pins[PIN_D] && pins[PIN_H1];
      default: skip = 1'b0;
    endcase

  // Raise the CTLE and adapt again when adaptation ends short of d with the VGA at its top code. At ff the
  // degeneration zero moves up with the smaller passives, so a front end short of gain there is also short of
  // boost. Coarse gain can't judge this, because a frequency offset drifts the phase across the eye before the
  // clock recovery runs and fakes a shortfall.
  logic raise;
  assign raise = state == RUN && stage == 3'd4 && !stage_start && adapted && vga == 4'd15 && d < d_target &&
                 ctle_raise != ctle_limit && ctle != 3'd7 && !pins[PIN_VGA] && !pins[PIN_D];

  always_comb
    case (stage)
      3'd1:    finished = calibrated;
      3'd2:    finished = gain_done;
      3'd3:    finished = cdr_locked;
      3'd4:    finished = adapted;
      default: finished = prbs_passed;
    endcase

  // Time-out of the running stage, on the edge that enters TIMEOUT
  assign expiring = state == RUN && !stage_start && !(stage == 3'd1 && cal_failed) && !raise && !skip &&
                    !finished && elapsed >= limit;

  // Sequencer, with DONE, TIMEOUT and the calibration flags also held in registers of their own, so that the
  // status ports and the codes that calibration sets do not wait on a decode of the state
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state          <= IDLE;
      stage          <= '0;
      elapsed        <= '0;
      stage_start    <= 1'b0;
      training_start <= 1'b0;
      done           <= 1'b0;
      timeout        <= 1'b0;
      zero           <= 1'b0;
      calibrating    <= 1'b0;
    end else begin
      stage_start    <= 1'b0;
      training_start <= 1'b0;
      if (!enable) begin
        state       <= IDLE;
        stage       <= '0;
        done        <= 1'b0;
        timeout     <= 1'b0;
        zero        <= 1'b0;
        calibrating <= 1'b0;
      end else
        case (state)
          IDLE: begin
            state          <= RUN;
            stage          <= 3'd1;
            elapsed        <= '0;
            stage_start    <= 1'b1;
            training_start <= 1'b1;
            zero           <= 1'b1;
          end
          RUN: begin
            elapsed <= elapsed + 1'b1;
            if (stage_start) begin
              elapsed     <= '0;
              calibrating <= stage == 3'd1;
            end else if (stage == 3'd1 && cal_failed) begin
              state       <= TIMEOUT;
              timeout     <= 1'b1;
              zero        <= 1'b0;
              calibrating <= 1'b0;
            end else if (raise) begin
              elapsed     <= '0;
              stage_start <= 1'b1;
            end else if (skip || finished) begin
              if (stage == 3'd5) begin
                state <= DONE;
                done  <= 1'b1;
              end else begin
                stage       <= stage + 1'b1;
                elapsed     <= '0;
                stage_start <= 1'b1;
                zero        <= 1'b0;
                calibrating <= 1'b0;
              end
            end else if (expiring) begin
              state       <= TIMEOUT;
              timeout     <= 1'b1;
              zero        <= 1'b0;
              calibrating <= 1'b0;
            end
          end
          default: ;
        endcase
    end

  // Acquisition on the next cycle, following the sequencer's branches, so that the clock recovery can register
  // its gains ahead of it
  always_comb begin
    acquiring_next = state == RUN && stage == 3'd3;
    if (!enable || state == IDLE)
      acquiring_next = 1'b0;
    else if (state == RUN && !stage_start) begin
      if (stage == 3'd1 && cal_failed) acquiring_next = 1'b0;
      else if (raise)                  acquiring_next = stage == 3'd3;
      else if (skip || finished)       acquiring_next = stage == 3'd2;
      else if (expiring)               acquiring_next = 1'b0;
    end
  end

  assign tracking    = (state == RUN && stage >= 3'd3) || state == DONE;
  assign adapting    = (state == RUN && stage >= 3'd4) || state == DONE;
  assign checking    = state == RUN && stage == 3'd5 && !stage_start;

  // Count the error bits of each cycle in a tree
  logic [1:0] pairs [8];
  logic [2:0] quads [4];
  logic [3:0] octets [2];
  always_comb begin
    for (int i = 0; i < 8; i++) pairs[i] = 2'(err[2 * i]) + 2'(err[2 * i + 1]);
    for (int i = 0; i < 4; i++) quads[i] = 3'(pairs[2 * i]) + 3'(pairs[2 * i + 1]);
    for (int i = 0; i < 2; i++) octets[i] = 4'(quads[2 * i]) + 4'(quads[2 * i + 1]);
    ones = 5'(octets[0]) + 5'(octets[1]);
  end

  // Judge each block against the band. The block's count is held as its distance below either edge of the
  // band, so that the last cycle's count is compared rather than added.
  logic high, low;
  assign high = headroom < 0 || (headroom < 10'sd16 && ones > 5'(headroom));
  assign low  = shortfall > 10'sd16 || (shortfall > 0 && ones < 5'(shortfall));

  // Work out what a high and a low count would do from the registers alone, so that the count only picks one
  logic turn_high, turn_low, stop_high, stop_low, shrinking;
  assign turn_high = gain_heading == 2'sd1;
  assign turn_low  = gain_heading == -2'sd1;
  assign stop_high = (turn_high && gain_turns == 2'd1) || vga == 4'd0;
  assign shrinking = !(turn_low && gain_turns == 2'd1) && vga == 4'd15 && shrunk != 4'(SHRINK_LIMIT);
  assign stop_low  = (turn_low && gain_turns == 2'd1) || (vga == 4'd15 && !shrinking);

  // Coarse gain and the gain steps asked for by adaptation
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      vga          <= 4'd8;
      gain_cycle   <= '0;
      headroom     <= 10'(GAIN_TARGET + GAIN_TOLERANCE);
      shortfall    <= 10'(GAIN_TARGET - GAIN_TOLERANCE);
      gain_heading <= '0;
      gain_turns   <= '0;
      gain_done    <= 1'b0;
      shrunk       <= '0;
      shrink       <= 1'b0;
      ctle_raise   <= '0;
    end else if (stage_start && stage == 3'd2) begin
      gain_cycle   <= '0;
      headroom     <= 10'(GAIN_TARGET + GAIN_TOLERANCE);
      shortfall    <= 10'(GAIN_TARGET - GAIN_TOLERANCE);
      gain_heading <= '0;
      gain_turns   <= '0;
      gain_done    <= 1'b0;
      shrunk       <= '0;
      shrink       <= 1'b0;
      ctle_raise   <= '0;
    end else if (state == RUN && stage == 3'd2 && !gain_done) begin
      shrink <= 1'b0;
      if (gain_cycle >= 5'(settle) + 5'(GAIN_CYCLES - 1)) begin
        gain_cycle <= '0;
        headroom   <= 10'(GAIN_TARGET + GAIN_TOLERANCE);
        shortfall  <= 10'(GAIN_TARGET - GAIN_TOLERANCE);

        // End inside the band, on the second turn, or at either end of the range
        if (!high && !low) begin
          gain_done <= 1'b1;
        end else if (high) begin
          gain_heading <= -2'sd1;
          if (stop_high) begin
            gain_done <= 1'b1;
          end else begin
            if (turn_high) gain_turns <= gain_turns + 1'b1;
            vga <= vga - 1'b1;
          end
        end else begin
          gain_heading <= 2'sd1;
          if (stop_low) begin
            gain_done <= 1'b1;
          end else if (shrinking) begin

            // Lower the reference one code a block once the VGA has no gain left, so that the clock recovery
            // still sees +3 samples above R0 on a front end whose gain falls short (ff)
            shrink <= 1'b1;
            shrunk <= shrunk + 1'b1;
          end else begin
            if (turn_low) gain_turns <= gain_turns + 1'b1;
            vga <= vga + 1'b1;
          end
        end
      end else begin
        gain_cycle <= gain_cycle + 1'b1;
        if (gain_cycle >= 5'(settle)) begin
          headroom  <= headroom - 10'(ones);
          shortfall <= shortfall - 10'(ones);
        end
      end
    end else if (adapting && !pins[PIN_VGA]) begin
      if (vga_up && vga != 4'd15) vga <= vga + 1'b1;
      if (vga_down && vga != 4'd0) vga <= vga - 1'b1;
      if (raise) ctle_raise <= ctle_raise + 1'b1;
    end

endmodule
