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
  output logic        stage_start,
  output logic        expiring,
  output logic        training_start,
  output logic        calibrating,
  output logic        tracking,
  output logic        adapting,
  output logic        checking,
  output logic        zero,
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
  logic [8:0]  gain_count;
  logic signed [1:0] gain_heading;
  logic [1:0]  gain_turns;
  logic        gain_done;
  logic [3:0]  shrunk;
  logic [4:0]  ones;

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

  // Sequencer
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state          <= IDLE;
      stage          <= '0;
      elapsed        <= '0;
      stage_start    <= 1'b0;
      training_start <= 1'b0;
    end else begin
      stage_start    <= 1'b0;
      training_start <= 1'b0;
      if (!enable) begin
        state <= IDLE;
        stage <= '0;
      end else
        case (state)
          IDLE: begin
            state          <= RUN;
            stage          <= 3'd1;
            elapsed        <= '0;
            stage_start    <= 1'b1;
            training_start <= 1'b1;
          end
          RUN: begin
            elapsed <= elapsed + 1'b1;
            if (stage_start) begin
              elapsed <= '0;
            end else if (stage == 3'd1 && cal_failed) begin
              state <= TIMEOUT;
            end else if (raise) begin
              elapsed     <= '0;
              stage_start <= 1'b1;
            end else if (skip || finished) begin
              if (stage == 3'd5) begin
                state <= DONE;
              end else begin
                stage       <= stage + 1'b1;
                elapsed     <= '0;
                stage_start <= 1'b1;
              end
            end else if (expiring) begin
              state <= TIMEOUT;
            end
          end
          default: ;
        endcase
    end

  assign calibrating = state == RUN && stage == 3'd1 && !stage_start;
  assign tracking    = (state == RUN && stage >= 3'd3) || state == DONE;
  assign adapting    = (state == RUN && stage >= 3'd4) || state == DONE;
  assign checking    = state == RUN && stage == 3'd5 && !stage_start;
  assign zero        = state == RUN && stage == 3'd1;

  always_comb begin
    ones = '0;
    for (int i = 0; i < 16; i++) ones = ones + 5'(err[i]);
  end

  // Judge each block against the band
  logic [8:0] total;
  logic       high, low;
  logic signed [1:0] way;
  assign total = gain_count + 9'(ones);
  assign high  = total > 9'(GAIN_TARGET + GAIN_TOLERANCE);
  assign low   = total < 9'(GAIN_TARGET - GAIN_TOLERANCE);
  assign way   = high ? -2'sd1 : 2'sd1;

  // Coarse gain and the gain steps asked for by adaptation
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      vga          <= 4'd8;
      gain_cycle   <= '0;
      gain_count   <= '0;
      gain_heading <= '0;
      gain_turns   <= '0;
      gain_done    <= 1'b0;
      shrunk       <= '0;
      shrink       <= 1'b0;
      ctle_raise   <= '0;
    end else if (stage_start && stage == 3'd2) begin
      gain_cycle   <= '0;
      gain_count   <= '0;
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
        gain_count <= '0;

        // End inside the band, on the second turn, or at either end of the range
        if (!high && !low) begin
          gain_done <= 1'b1;
        end else begin
          gain_heading <= way;
          if (gain_heading != 2'sd0 && gain_heading != way && gain_turns == 2'd1) begin
            gain_done <= 1'b1;
          end else if (low && vga == 4'd15 && shrunk != 4'(SHRINK_LIMIT)) begin

            // Lower the reference one code a block once the VGA has no gain left, so that the clock recovery
            // still sees +3 samples above R0 on a front end whose gain falls short (ff)
            shrink <= 1'b1;
            shrunk <= shrunk + 1'b1;
          end else if ((high && vga == 4'd0) || (low && vga == 4'd15)) begin
            gain_done <= 1'b1;
          end else begin
            if (gain_heading != 2'sd0 && gain_heading != way) gain_turns <= gain_turns + 1'b1;
            vga <= high ? vga - 1'b1 : vga + 1'b1;
          end
        end
      end else begin
        gain_cycle <= gain_cycle + 1'b1;
        if (gain_cycle >= 5'(settle)) gain_count <= gain_count + 9'(ones);
      end
    end else if (adapting && !pins[PIN_VGA]) begin
      if (vga_up && vga != 4'd15) vga <= vga + 1'b1;
      if (vga_down && vga != 4'd0) vga <= vga - 1'b1;
      if (raise) ctle_raise <= ctle_raise + 1'b1;
    end

endmodule
