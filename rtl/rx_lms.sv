// Pattern level adaptation
module rx_lms (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        start,
  input  logic        lower,
  input  logic        shrink,
  input  logic        adapt,
  input  logic        again,
  input  logic [31:0] data,
  input  logic [15:0] err,
  input  logic [3:0]  settle,
  input  logic [5:0]  window,
  input  logic [3:0]  r0_share,
  input  logic [6:0]  error_target,
  input  logic [3:0]  lower_by,
  input  logic [5:0]  d_target,
  input  logic [3:0]  d_window,
  input  logic [7:0]  d_scale,
  input  logic [7:0]  h1_scale,
  input  logic        d_pin,
  input  logic        h1_pin,
  output logic [6:0]  error,
  output logic [5:0]  d,
  output logic [5:0]  h1,
  output logic [5:0]  vga_offset,
  output logic [31:0] levels,
  output logic        r0_valid,
  output logic        finished,
  output logic        vga_up,
  output logic        vga_down
);

  localparam int HOLD_ROTATIONS = 4;
  localparam logic signed [13:0] OFFSET_STEP = 14'sd16;

  // Pattern levels in error codes: 0 R(+3,+3), 1 R(+3,-3), 2 R(-3,-3), 3 R(-3,+3)
  logic signed [7:0] level [4];
  logic [2:0]  slot;
  logic [9:0]  slot_cycle, slot_last;
  logic [3:0]  stable;
  logic [6:0]  error_next;
  logic [9:0]  above, below;
  logic [1:0]  last_symbol;
  logic signed [10:0] sum_d, sum_h1, sum_offset;
  logic signed [10:0] last_sum_d, last_sum_h1;
  logic signed [1:0]  turn_d, turn_h1;
  logic [3:0]  reversals_d, reversals_h1;
  logic [2:0]  vga_hold;
  logic        adapting;
  logic signed [13:0] offset_sum, offset_total;
  logic signed [13:0] average_d, average_h1, average_d_next, average_h1_next;

  // R0 slots last r0_share windows, so that the clock recovery sees R0 on most cycles
  assign slot_last = slot[0] || r0_share == '0 ? 10'(window) - 1'b1 : 10'(window) * 10'(r0_share) - 1'b1;

  // Reference for the present slot
  logic signed [8:0] r0;
  assign r0 = (9'(level[0]) + 9'(level[1]) + 9'sd1) >>> 1;
  assign error_next = slot[0] ? 7'(level[slot[2:1]]) : 7'(r0);

  // Count matching symbols above and below the reference
  logic [4:0] match_above, match_below;
  logic [1:0] want_now, want_last;
  logic [1:0] symbols [17];
  assign want_now  = slot[2:1] < 2'd2 ? 2'b10 : 2'b00;
  assign want_last = (slot[2:1] == 2'd0 || slot[2:1] == 2'd3) ? 2'b10 : 2'b00;
  always_comb begin
    symbols[0] = last_symbol;
    for (int j = 0; j < 16; j++) symbols[j + 1] = {data[2 * j], data[2 * j + 1]};
    match_above = '0;
    match_below = '0;
    for (int j = 0; j < 16; j++)
      if (symbols[j + 1] == want_now && symbols[j] == want_last) begin
        if (err[j]) match_above = match_above + 1'b1;
        else        match_below = match_below + 1'b1;
      end
  end

  // Gather votes once the reference has settled
  logic       voting;
  logic [9:0] above_total, below_total;
  assign voting      = slot[0] && stable >= settle;
  assign above_total = above + (voting ? 10'(match_above) : 10'd0);
  assign below_total = below + (voting ? 10'(match_below) : 10'd0);

  // Estimates from the four levels
  assign sum_d      = 11'(level[0]) + 11'(level[1]) - 11'(level[2]) - 11'(level[3]);
  assign sum_h1     = 11'(level[0]) - 11'(level[1]) - 11'(level[2]) + 11'(level[3]);
  assign sum_offset = 11'(level[0]) + 11'(level[1]) + 11'(level[2]) + 11'(level[3]);
  assign offset_total = offset_sum + 14'(sum_offset);

  function automatic logic [5:0] scaled(input logic signed [10:0] sum, input logic [7:0] scale);
    logic signed [19:0] product;
    product = (20'(sum) * $signed({12'd0, scale}) + 20'sd128) >>> 8;
    if (product < 0)  return 6'd0;
    if (product > 63) return 6'd63;
    return 6'(product);
  endfunction

  // Direction of each estimate since the last rotation
  logic [5:0] d_next, h1_next;
  logic signed [1:0] move_d, move_h1;
  assign d_next  = scaled(11'((average_d + 14'sd4) >>> 3), d_scale);
  assign h1_next = scaled(11'((average_h1 + 14'sd4) >>> 3), h1_scale);

  // Average the sums over about eight rotations to steady the codes
  assign average_d_next  = average_d + 14'(sum_d) - (average_d >>> 3);
  assign average_h1_next = average_h1 + 14'(sum_h1) - (average_h1 >>> 3);
  assign move_d  = sum_d > last_sum_d ? 2'sd1 : (sum_d < last_sum_d ? -2'sd1 : 2'sd0);
  assign move_h1 = sum_h1 > last_sum_h1 ? 2'sd1 : (sum_h1 < last_sum_h1 ? -2'sd1 : 2'sd0);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      level[0]     <= 8'sd34;
      level[1]     <= 8'sd34;
      level[2]     <= -8'sd34;
      level[3]     <= -8'sd34;
      slot         <= '0;
      slot_cycle   <= '0;
      stable       <= '0;
      error        <= 7'd34;
      d            <= 6'd25;
      h1           <= '0;
      vga_offset   <= '0;
      offset_sum   <= '0;
      average_d    <= '0;
      average_h1   <= '0;
      above        <= '0;
      below        <= '0;
      last_symbol  <= '0;
      last_sum_d   <= '0;
      last_sum_h1  <= '0;
      turn_d       <= '0;
      turn_h1      <= '0;
      reversals_d  <= '0;
      reversals_h1 <= '0;
      vga_hold     <= '0;
      adapting     <= 1'b0;
      vga_up       <= 1'b0;
      vga_down     <= 1'b0;
    end else begin
      vga_up   <= 1'b0;
      vga_down <= 1'b0;
      last_symbol <= {data[30], data[31]};
      adapting <= adapt;

      // Track how long the reference has held still
      error <= error_next;
      if (error_next != error) stable <= '0;
      else if (stable != 4'hf) stable <= stable + 1'b1;

      if (start) begin
        level[0]     <= 8'(error_target);
        level[1]     <= 8'(error_target);
        level[2]     <= -8'(error_target);
        level[3]     <= -8'(error_target);
        slot         <= '0;
        slot_cycle   <= '0;
        d            <= d_target;
        h1           <= '0;
        vga_offset   <= '0;
        offset_sum   <= '0;
        reversals_d  <= '0;
        reversals_h1 <= '0;
        turn_d       <= '0;
        turn_h1      <= '0;
        vga_hold     <= '0;
      end else if (lower) begin

        // Hold R0 below the target in acquisition. Late of the lock point the main cursor falls, and with R0
        // at the +3 level every +3 sample would lie below it and leave the detector blind on that side.
        level[0] <= level[0] - 8'(lower_by);
        level[1] <= level[1] - 8'(lower_by);
        level[2] <= level[2] + 8'(lower_by);
        level[3] <= level[3] + 8'(lower_by);
      end else if (shrink) begin
        level[0] <= level[0] - 8'sd1;
        level[1] <= level[1] - 8'sd1;
        level[2] <= level[2] + 8'sd1;
        level[3] <= level[3] + 8'sd1;
      end else if (adapt) begin
        if (!adapting) begin
          last_sum_d  <= sum_d;
          last_sum_h1 <= sum_h1;
          average_d   <= 14'(sum_d) <<< 3;
          average_h1  <= 14'(sum_h1) <<< 3;
        end

        if (slot_cycle >= slot_last) begin
          slot_cycle <= '0;
          slot       <= slot + 1'b1;
          above      <= '0;
          below      <= '0;

          // Step the level of this slot by one code
          if (slot[0]) begin
            if (above_total > below_total && level[slot[2:1]] < 8'sd63)  level[slot[2:1]] <= level[slot[2:1]] + 1'b1;
            if (above_total < below_total && level[slot[2:1]] > -8'sd64) level[slot[2:1]] <= level[slot[2:1]] - 1'b1;
          end

          // Refresh the codes after each rotation
          if (slot == 3'd7) begin
            d           <= d_next;
            h1          <= h1_next;
            average_d   <= average_d_next;
            average_h1  <= average_h1_next;
            last_sum_d  <= sum_d;
            last_sum_h1 <= sum_h1;

            // Count direction changes of the unclamped estimates
            if (move_d != 2'sd0) begin
              if (turn_d != 2'sd0 && move_d != turn_d && reversals_d != 4'hf) reversals_d <= reversals_d + 1'b1;
              turn_d <= move_d;
            end
            if (move_h1 != 2'sd0) begin
              if (turn_h1 != 2'sd0 && move_h1 != turn_h1 && reversals_h1 != 4'hf) reversals_h1 <= reversals_h1 + 1'b1;
              turn_h1 <= move_h1;
            end

            // Integrate the offset estimate and trim it out one code at a time. The level sum dithers by a
            // few codes, so a bare sign loop would wander over several offset codes.
            if (offset_total >= OFFSET_STEP) begin
              offset_sum <= '0;
              if (vga_offset != 6'b100000) vga_offset <= vga_offset - 1'b1;
            end else if (offset_total <= -OFFSET_STEP) begin
              offset_sum <= '0;
              if (vga_offset != 6'b011111) vga_offset <= vga_offset + 1'b1;
            end else begin
              offset_sum <= offset_total;
            end

            // Step the gain when d leaves its window
            if (vga_hold != '0) begin
              vga_hold <= vga_hold - 1'b1;
            end else if (7'(d_next) > 7'(d_target) + 7'(d_window)) begin
              vga_down <= 1'b1;
              vga_hold <= 3'(HOLD_ROTATIONS);
            end else if (7'(d_next) + 7'(d_window) < 7'(d_target)) begin
              vga_up   <= 1'b1;
              vga_hold <= 3'(HOLD_ROTATIONS);
            end
          end
        end else begin
          slot_cycle <= slot_cycle + 1'b1;
          above      <= above_total;
          below      <= below_total;
        end
      end else begin
        slot       <= '0;
        slot_cycle <= '0;
      end

      // Count the reversals afresh when adaptation starts again
      if (again) begin
        reversals_d  <= '0;
        reversals_h1 <= '0;
        turn_d       <= '0;
        turn_h1      <= '0;
      end
    end

  assign r0_valid = !slot[0] && stable >= settle;
  assign finished = (d_pin || reversals_d >= 4'd8) && (h1_pin || reversals_h1 >= 4'd8);
  assign levels   = {level[3], level[2], level[1], level[0]};

endmodule
