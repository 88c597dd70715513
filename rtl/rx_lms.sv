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
  logic signed [10:0] margin, margin_total;
  logic [1:0]  last_symbol;
  logic signed [10:0] sum_d, sum_h1, sum_offset;
  logic signed [10:0] last_sum_d, last_sum_h1;
  logic signed [1:0]  turn_d, turn_h1;
  logic [3:0]  reversals_d, reversals_h1;
  logic [2:0]  vga_hold;
  logic        adapting;
  logic signed [13:0] offset_sum, offset_total;
  logic signed [13:0] average_d, average_h1;

  // R0 slots last r0_share windows, so that the clock recovery sees R0 on most cycles
  assign slot_last = slot[0] || r0_share == '0 ? 10'(window) - 1'b1 : 10'(window) * 10'(r0_share) - 1'b1;

  // Reference for the present slot
  logic signed [8:0] r0;
  assign r0 = (9'(level[0]) + 9'(level[1]) + 9'sd1) >>> 1;
  assign error_next = slot[0] ? 7'(level[slot[2:1]]) : 7'(r0);

  // Count matching symbols above and below the reference as one score, the matches above plus the
  // samples that are not matches below, which is the tally of above less below offset by 16. The score is a
  // count of 32 bits, summed in a tree.
  logic [5:0] score;
  logic [1:0] want_now, want_last;
  logic       now_high, last_high;
  logic [1:0] symbols [17];
  logic [31:0] marks;
  logic [1:0] pairs [16];
  logic [2:0] quads [8];
  logic [3:0] octets [4];
  logic [4:0] halves [2];
  assign want_now  = {now_high, 1'b0};
  assign want_last = {last_high, 1'b0};

  // Symbols of a slot's pattern, registered beside the slot: whether the present and the last symbol are +3
  function automatic logic [1:0] pattern(input logic [2:0] slot_code);
    return {slot_code[2:1] < 2'd2, slot_code[2:1] == 2'd0 || slot_code[2:1] == 2'd3};
  endfunction

  always_comb begin
    symbols[0] = last_symbol;
    for (int j = 0; j < 16; j++) symbols[j + 1] = {data[2 * j], data[2 * j + 1]};
    for (int j = 0; j < 16; j++) begin
      marks[2 * j]     = symbols[j + 1] == want_now && symbols[j] == want_last && err[j];
      marks[2 * j + 1] = !(symbols[j + 1] == want_now && symbols[j] == want_last && !err[j]);
    end
    for (int j = 0; j < 16; j++) pairs[j] = 2'(marks[2 * j]) + 2'(marks[2 * j + 1]);
    for (int j = 0; j < 8; j++) quads[j] = 3'(pairs[2 * j]) + 3'(pairs[2 * j + 1]);
    for (int j = 0; j < 4; j++) octets[j] = 4'(quads[2 * j]) + 4'(quads[2 * j + 1]);
    for (int j = 0; j < 2; j++) halves[j] = 5'(octets[2 * j]) + 5'(octets[2 * j + 1]);
    score = 6'(halves[0]) + 6'(halves[1]);
  end

  // Gather votes once the reference has settled. The window keeps its margin of votes below over votes above,
  // and a step compares the margin with this cycle's score rather than adding them. One cycle's votes can only
  // cross a margin within 16 of zero, so the low bits of the margin decide the rest.
  logic voting, slot_end, above, below;
  logic [5:0] counted;
  logic signed [10:0] biased_margin;
  assign voting        = slot[0] && stable >= settle;
  assign slot_end      = slot_cycle >= slot_last;
  assign counted       = voting ? score : 6'd16;
  assign biased_margin = margin + 11'sd16;
  assign margin_total  = biased_margin - 11'(counted);
  assign above         = margin < -11'sd16 || (margin <= 11'sd15 && counted > 6'(biased_margin));
  assign below         = margin > 11'sd16 || (margin >= -11'sd15 && counted < 6'(biased_margin));

  // Each level one code up and one code down inside its range, and whether its slot ends now, ready before the
  // votes settle
  logic signed [7:0] raised [4], lowered [4];
  logic [3:0] stepping;
  always_comb
    for (int i = 0; i < 4; i++) begin
      raised[i]   = level[i] < 8'sd63 ? level[i] + 1'b1 : level[i];
      lowered[i]  = level[i] > -8'sd64 ? level[i] - 1'b1 : level[i];
      stepping[i] = !start && !lower && !shrink && adapt && slot_end && slot[0] && slot[2:1] == 2'(i);
    end

  // Estimates from the four levels
  assign sum_d      = 11'(level[0]) + 11'(level[1]) - 11'(level[2]) - 11'(level[3]);
  assign sum_h1     = 11'(level[0]) - 11'(level[1]) - 11'(level[2]) + 11'(level[3]);
  assign sum_offset = 11'(level[0]) + 11'(level[1]) + 11'(level[2]) + 11'(level[3]);

  function automatic logic signed [19:0] scaled(input logic signed [10:0] sum, input logic [7:0] scale);
    return (20'(sum) * $signed({12'd0, scale}) + 20'sd128) >>> 8;
  endfunction

  function automatic logic [5:0] code(input logic signed [19:0] product);
    if (product < 0)  return 6'd0;
    if (product > 63) return 6'd63;
    return 6'(product);
  endfunction

  // Codes and gain steps from the averages. The averages move only once a rotation, at least eight cycles
  // apart, so the rounded averages, their products with the scales, the codes and the window tests are
  // registered in turn ahead of the rotation that takes them.
  logic signed [10:0] rounded_d, rounded_h1;
  logic signed [19:0] product_d, product_h1;
  logic [5:0] d_next, h1_next;
  logic       d_high, d_low;
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      rounded_d  <= '0;
      rounded_h1 <= '0;
      product_d  <= '0;
      product_h1 <= '0;
      d_next     <= '0;
      h1_next    <= '0;
      d_high     <= 1'b0;
      d_low      <= 1'b0;
    end else begin
      rounded_d  <= 11'((average_d + 14'sd4) >>> 3);
      rounded_h1 <= 11'((average_h1 + 14'sd4) >>> 3);
      product_d  <= scaled(rounded_d, d_scale);
      product_h1 <= scaled(rounded_h1, h1_scale);
      d_next     <= code(product_d);
      h1_next    <= code(product_h1);
      d_high     <= 7'(d_next) > 7'(d_target) + 7'(d_window);
      d_low      <= 7'(d_next) + 7'(d_window) < 7'(d_target);
    end

  // Sums of the levels, registered every cycle. Only a pattern slot's end steps a level, and slots last a cycle
  // or more, so the levels a rotation ends on have held for a cycle and the registered sums equal the present
  // ones when a rotation ends or adaptation starts.
  logic signed [10:0] rotation_d, rotation_h1, rotation_offset;
  logic signed [1:0]  move_d, move_h1;
  logic signed [13:0] average_d_next, average_h1_next;
  assign offset_total    = offset_sum + 14'(rotation_offset);
  assign average_d_next  = average_d + 14'(rotation_d) - (average_d >>> 3);
  assign average_h1_next = average_h1 + 14'(rotation_h1) - (average_h1 >>> 3);
  assign move_d  = rotation_d > last_sum_d ? 2'sd1 : (rotation_d < last_sum_d ? -2'sd1 : 2'sd0);
  assign move_h1 = rotation_h1 > last_sum_h1 ? 2'sd1 : (rotation_h1 < last_sum_h1 ? -2'sd1 : 2'sd0);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      rotation_d      <= '0;
      rotation_h1     <= '0;
      rotation_offset <= '0;
    end else begin
      rotation_d      <= sum_d;
      rotation_h1     <= sum_h1;
      rotation_offset <= sum_offset;
    end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      level[0]     <= 8'sd34;
      level[1]     <= 8'sd34;
      level[2]     <= -8'sd34;
      level[3]     <= -8'sd34;
      slot         <= '0;
      {now_high, last_high} <= pattern(3'd0);
      slot_cycle   <= '0;
      stable       <= '0;
      error        <= 7'd34;
      d            <= 6'd25;
      h1           <= '0;
      vga_offset   <= '0;
      offset_sum   <= '0;
      average_d    <= '0;
      average_h1   <= '0;
      margin       <= '0;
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
        {now_high, last_high} <= pattern(3'd0);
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
          last_sum_d  <= rotation_d;
          last_sum_h1 <= rotation_h1;
          average_d   <= 14'(rotation_d) <<< 3;
          average_h1  <= 14'(rotation_h1) <<< 3;
        end

        if (slot_end) begin
          slot_cycle <= '0;
          slot        <= slot + 1'b1;
          {now_high, last_high} <= pattern(slot + 1'b1);
          margin      <= '0;

          // Refresh the codes after each rotation
          if (slot == 3'd7) begin
            d           <= d_next;
            h1          <= h1_next;
            average_d   <= average_d_next;
            average_h1  <= average_h1_next;
            last_sum_d  <= rotation_d;
            last_sum_h1 <= rotation_h1;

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
            end else if (d_high) begin
              vga_down <= 1'b1;
              vga_hold <= 3'(HOLD_ROTATIONS);
            end else if (d_low) begin
              vga_up   <= 1'b1;
              vga_hold <= 3'(HOLD_ROTATIONS);
            end
          end
        end else begin
          slot_cycle  <= slot_cycle + 1'b1;
          margin      <= margin_total;
        end
      end else begin
        slot       <= '0;
        slot_cycle <= '0;
        {now_high, last_high} <= pattern(3'd0);
      end

      // Count the reversals afresh when adaptation starts again
      if (again) begin
        reversals_d  <= '0;
        reversals_h1 <= '0;
        turn_d       <= '0;
        turn_h1      <= '0;
      end

      // Step the level of a pattern slot that ends by one code. The step is placed last, so that the votes,
      // which settle late, only pick between the stepped and the present code.
      for (int i = 0; i < 4; i++)
        if (stepping[i]) begin
          if (above)      level[i] <= raised[i];
          else if (below) level[i] <= lowered[i];
        end
    end

  assign r0_valid = !slot[0] && stable >= settle;
  assign finished = (d_pin || reversals_d >= 4'd8) && (h1_pin || reversals_h1 >= 4'd8);
  assign levels   = {level[3], level[2], level[1], level[0]};

endmodule
