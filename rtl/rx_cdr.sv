// Clock recovery loop
module rx_cdr (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        start,
  input  logic        enable,
  input  logic        acquiring_next,
  input  logic        valid,
  input  logic [31:0] data,
  input  logic [15:0] err,
  input  logic [5:0]  start_code,
  input  logic [15:0] gain_next,
  input  logic [7:0]  gear_next,
  input  logic [8:0]  lock_bound,
  input  logic [3:0]  hold_bound,
  output logic [5:0]  pi,
  output logic        locked
);

  // Phase, integral and drift in 2^-16 codes. The phase stays inside one code, the integral inside half a code,
  // and a drift beyond two codes is only ever judged as beyond, so 20 bits hold every value exactly.
  localparam int FRACTION = 16;
  localparam int WIDTH = 20;
  localparam logic signed [WIDTH-1:0] ONE = WIDTH'(1) <<< FRACTION;
  localparam logic signed [WIDTH-1:0] INTEGRAL_LIMIT = ONE >>> 1;

  logic [31:0] last_data;
  logic [15:0] last_err;
  logic        last_valid;
  logic signed [2:0] symbols [17];
  logic [23:0] first_terms, second_terms;
  logic signed [2:0] last_term;
  logic signed [5:0] first_half, second_half;
  logic signed [6:0] detector;
  logic        vote_up, vote_down;

  // Loop filter
  logic signed [WIDTH-1:0] integral, phase, integral_next, phase_next;
  logic [5:0]  pi_next;
  logic [7:0]  updates;
  logic signed [9:0] balance, balance_next;
  logic        geared, geared_next, balanced, block_end;

  // Lock judgement
  logic signed [WIDTH-1:0] drift, drift_next, last_integral, hold_limit;
  logic        drift_held, integral_held, wandered, held;

  // Acquire on the wide gains, prove lock on the middle ones, then track on the narrow ones. The middle
  // gear settles the integral that the wide gains leave a few steps off, which the tracking gains alone
  // cannot carry on the share of cycles that R0 windows give them. The loop stays in the middle gear once a
  // block has balanced, because falling back to the wide gains throws away the integral it has learned.
  // The shifts are chosen for the next cycle, from the next gain registers and for either gear, so that the
  // steps can be registered and the gear, which waits on the vote, only picks one.
  function automatic logic [7:0] shifts(input logic acquire, input logic middle, input logic [15:0] gains,
                                        input logic [7:0] gears);
    if (acquire && !middle) return {gains[15:12], gains[11:8]};
    if (acquire)            return gears;
    return gains[7:0];
  endfunction

  function automatic logic signed [2:0] level(input logic msb, input logic lsb);
    case ({msb, lsb})
      2'b00:   return -3'sd3;
      2'b01:   return -3'sd1;
      2'b11:   return 3'sd1;
      default: return 3'sd3;
    endcase
  endfunction

  // Half of one Mueller-Muller term: at a +3 symbol, the symbol before less the symbol after, signed by the
  // error bit
  function automatic logic signed [2:0] half_term(input logic signed [2:0] earlier, input logic signed [2:0] centre,
                                                  input logic signed [2:0] later, input logic above);
    logic signed [3:0] half;
    half = (4'(earlier) - 4'(later)) >>> 1;
    if (centre != 3'sd3) return 3'sd0;
    return above ? 3'(half) : 3'(-half);
  endfunction

  function automatic logic signed [5:0] sum_of_eight(input logic [23:0] terms);
    logic signed [3:0] pairs [4];
    logic signed [4:0] quads [2];
    for (int i = 0; i < 4; i++)
      pairs[i] = 4'($signed(terms[6 * i +: 3])) + 4'($signed(terms[6 * i + 3 +: 3]));
    for (int i = 0; i < 2; i++) quads[i] = 5'(pairs[2 * i]) + 5'(pairs[2 * i + 1]);
    return 6'(quads[0]) + 6'(quads[1]);
  endfunction

  // Mueller-Muller on the +3 symbols of a word. The terms of its first 15 symbols are summed in two halves as
  // the word arrives, and the last term, which needs the first symbol of the next word, is added on the
  // next cycle.
  always_comb begin
    symbols[0] = level(last_data[30], last_data[31]);
    for (int j = 0; j < 16; j++)
      symbols[j + 1] = level(data[2 * j], data[2 * j + 1]);
    for (int j = 0; j < 8; j++) begin
      first_terms[3 * j +: 3]  = half_term(symbols[j], symbols[j + 1], symbols[j + 2], err[j]);
      second_terms[3 * j +: 3] = j < 7 ? half_term(symbols[j + 8], symbols[j + 9], symbols[j + 10], err[j + 8]) : 3'sd0;
    end
    last_term = half_term(level(last_data[28], last_data[29]), level(last_data[30], last_data[31]),
                          level(data[0], data[1]), last_err[15]);
    detector  = 7'(first_half) + 7'(second_half) + 7'(last_term);
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      last_data   <= '0;
      last_err    <= '0;
      last_valid  <= 1'b0;
      first_half  <= '0;
      second_half <= '0;
    end else begin
      last_data   <= data;
      last_err    <= err;
      last_valid  <= valid;
      first_half  <= sum_of_eight(first_terms);
      second_half <= sum_of_eight(second_terms);
    end

  // Vote on the word whose last term arrives now
  assign vote_up   = last_valid && detector > 0;
  assign vote_down = last_valid && detector < 0;

  // Second-order loop filter, moving the interpolator by at most one code. The integral path adds to the
  // phase every cycle, so the frequency it holds does not depend on how often the detector speaks. The
  // detector settles late in the cycle, so the filter is worked out for an early, a late and no vote from the
  // registers alone, and the vote then picks one.
  typedef struct packed {
    logic signed [WIDTH-1:0] proportional, integral, combined, saturated, ceiling, floor;
  } steps_t;

  // Steps of both paths for a pair of shifts. Both are powers of two, so their sums need no adder.
  function automatic steps_t steps(input logic [7:0] shift);
    steps_t result;
    result.proportional = ONE >>> shift[3:0];
    result.integral     = ONE >>> shift[7:4];
    result.combined     = shift[3:0] == shift[7:4] ? result.proportional <<< 1 : result.proportional | result.integral;
    result.saturated    = shift[3:0] == 4'd1 ? ONE : result.proportional | INTEGRAL_LIMIT;
    result.ceiling      = INTEGRAL_LIMIT - result.integral;
    result.floor        = result.integral - INTEGRAL_LIMIT;
    return result;
  endfunction

  steps_t unit, unit_wide, unit_middle;
  logic signed [WIDTH-1:0] proportional_unit, integral_unit, combined_unit, saturated_unit, ceiling, floor;
  assign unit_wide   = steps(shifts(acquiring_next, 1'b0, gain_next, gear_next));
  assign unit_middle = steps(shifts(acquiring_next, 1'b1, gain_next, gear_next));

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) unit <= '0;
    else          unit <= geared_next ? unit_middle : unit_wide;

  assign proportional_unit = unit.proportional;
  assign integral_unit     = unit.integral;
  assign combined_unit     = unit.combined;
  assign saturated_unit    = unit.saturated;
  assign ceiling           = unit.ceiling;
  assign floor             = unit.floor;

  // Two operands from three through one carry-save row. The row's carries leave bit 0 free, which takes the
  // one that completes a subtraction by complement.
  typedef struct packed {
    logic signed [WIDTH-1:0] first, second;
  } pair_t;

  function automatic pair_t carry_save(input logic signed [WIDTH-1:0] a, input logic signed [WIDTH-1:0] b,
                                       input logic signed [WIDTH-1:0] c, input logic subtract);
    pair_t result;
    result.first  = a ^ b ^ c;
    result.second = {((a & b) | (a & c) | (b & c)), subtract};
    return result;
  endfunction

  // Wrap the sum of two operands into the next code, then hold it inside one code. The fraction is summed as
  // two bytes, the upper one for both carries out of the lower. The code part of the sum and every test on it
  // are worked out for both carries out of the fraction and for a zero and a nonzero fraction, beside the
  // fraction's adder, whose carry and zero test then pick one. A fraction sum is zero exactly when the
  // operands' exclusive-or equals their inclusive-or shifted up one bit, which needs no carry.
  typedef struct packed {
    logic up, down, high, low;
    logic signed [WIDTH-1:0] phase;
  } wrap_t;

  function automatic wrap_t wrap(input logic signed [WIDTH-1:0] a, input logic signed [WIDTH-1:0] b);
    localparam int BYTE = FRACTION / 2;
    logic [BYTE:0]       lower, upper_plain, upper_carried;
    logic [FRACTION:0]   fraction;
    logic [FRACTION-1:0] either;
    logic                zero, up, down;
    logic signed [WIDTH-FRACTION-1:0] top, moved;
    wrap_t result, choice [4];
    lower         = {1'b0, a[BYTE-1:0]} + {1'b0, b[BYTE-1:0]};
    upper_plain   = {1'b0, a[FRACTION-1:BYTE]} + {1'b0, b[FRACTION-1:BYTE]};
    upper_carried = {1'b0, a[FRACTION-1:BYTE]} + {1'b0, b[FRACTION-1:BYTE]} + (BYTE + 1)'(1);
    fraction      = {lower[BYTE] ? upper_carried : upper_plain, lower[BYTE-1:0]};
    either        = a[FRACTION-1:0] | b[FRACTION-1:0];
    zero          = (a[FRACTION-1:0] ^ b[FRACTION-1:0]) == {either[FRACTION-2:0], 1'b0};
    for (int carry = 0; carry < 2; carry++)
      for (int empty = 0; empty < 2; empty++) begin
        top    = a[WIDTH-1:FRACTION] + b[WIDTH-1:FRACTION] + (WIDTH-FRACTION)'(carry);
        up     = top >= 1;
        down   = top <= -2 || (top == -1 && empty == 1);
        moved  = top - (WIDTH-FRACTION)'(up) + (WIDTH-FRACTION)'(down);
        result.up    = up;
        result.down  = down;
        result.high  = moved >= 1;
        result.low   = moved <= -2 || (moved == -1 && empty == 1);
        result.phase = result.high ? ONE - WIDTH'(1) : result.low ? -ONE + WIDTH'(1) : {moved, fraction[FRACTION-1:0]};
        choice[2 * carry + empty] = result;
      end
    return choice[{fraction[FRACTION], zero}];
  endfunction

  // Limit tests compare the integral with the limit less the step, beside the sums
  logic over, under;
  logic signed [WIDTH-1:0] integral_up, integral_down;
  wrap_t held_wrap, up_wrap, down_wrap, chosen;
  pair_t up_pair, down_pair, down_limit_pair;
  assign over          = integral > ceiling;
  assign under         = integral < floor;
  assign integral_up   = over ? INTEGRAL_LIMIT : integral + integral_unit;
  assign integral_down = under ? -INTEGRAL_LIMIT : integral - integral_unit;

  // Sum the phase with the integral and each vote's step
  assign up_pair         = carry_save(phase, integral, combined_unit, 1'b0);
  assign down_pair       = carry_save(phase, integral, ~combined_unit, 1'b1);
  assign down_limit_pair = carry_save(phase, ~saturated_unit, '0, 1'b1);
  assign held_wrap       = wrap(phase, integral);
  assign up_wrap         = over ? wrap(phase, saturated_unit) : wrap(up_pair.first, up_pair.second);
  assign down_wrap       = under ? wrap(down_limit_pair.first, down_limit_pair.second)
                                 : wrap(down_pair.first, down_pair.second);

  assign chosen        = vote_up ? up_wrap : vote_down ? down_wrap : held_wrap;
  assign integral_next = vote_up ? integral_up : vote_down ? integral_down : integral;
  assign phase_next    = chosen.phase;
  assign pi_next       = chosen.up ? pi + 1'b1 : chosen.down ? pi - 1'b1 : pi;

  // Balance of early and late votes over 256 updates, judged for each vote beside the detector
  logic signed [9:0] balance_up, balance_down, bound;
  logic        balanced_up, balanced_down, balanced_held;
  assign bound         = $signed({1'b0, lock_bound});
  assign balance_up    = balance + 10'sd1;
  assign balance_down  = balance - 10'sd1;
  assign balanced_up   = balance_up <= bound && balance_up >= -bound;
  assign balanced_down = balance_down <= bound && balance_down >= -bound;
  assign balanced_held = balance <= bound && balance >= -bound;
  assign balance_next  = vote_up ? balance_up : vote_down ? balance_down : balance;
  assign balanced      = vote_up ? balanced_up : vote_down ? balanced_down : balanced_held;
  assign block_end     = last_valid && updates == 8'd255;
  assign geared_next   = start ? 1'b0 : enable && block_end && balanced ? 1'b1 : geared;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      pi       <= 6'd16;
      integral <= '0;
      phase    <= '0;
      updates  <= '0;
      balance  <= '0;
      geared   <= 1'b0;
    end else if (start) begin
      pi       <= start_code;
      integral <= '0;
      phase    <= '0;
      updates  <= '0;
      balance  <= '0;
      geared   <= 1'b0;
    end else if (enable) begin
      pi       <= pi_next;
      integral <= integral_next;
      phase    <= phase_next;
      if (last_valid) updates <= updates + 1'b1;
      balance <= block_end ? 10'sd0 : balance_next;
      geared <= geared_next;
    end

  // Change of the integral since the end of the previous block, against the bound in 2^-10 codes a cycle
  logic signed [WIDTH-1:0] change_up, change_down, change_held;
  assign hold_limit    = $signed(WIDTH'(hold_bound)) <<< (FRACTION - 10);
  assign change_up     = integral_up - last_integral;
  assign change_down   = integral_down - last_integral;
  assign change_held   = integral - last_integral;
  assign integral_held = vote_up   ? change_up < hold_limit && change_up > -hold_limit :
                         vote_down ? change_down < hold_limit && change_down > -hold_limit :
                                     change_held < hold_limit && change_held > -hold_limit;

  // Movement of the interpolator beyond what the integral path predicts. It must stay within two codes for
  // the whole block, because a slipping loop can still end a block balanced. Its phase sweeps the eye in runs
  // of early and late votes, which push the proportional path far either way inside the block. Each cycle
  // moves it by the proportional step, unless the phase runs into a limit, in which case the drift becomes the
  // drift less the phase and the new integral, plus or less two codes less one step of the fraction. Every
  // candidate and its test are worked out for each vote beside the loop, and the limit and the vote pick one.
  localparam logic signed [WIDTH-1:0] TWO = ONE <<< 1;
  localparam logic signed [WIDTH-1:0] REACH = TWO - WIDTH'(1);

  typedef struct packed {
    logic signed [WIDTH-1:0] value;
    logic held;
  } drift_t;

  function automatic drift_t candidate(input logic signed [WIDTH-1:0] value);
    drift_t result;
    result.value = value;
    result.held  = value <= TWO && value >= -TWO;
    return result;
  endfunction

  // Sum of up to five operands through carry-save rows and one adder
  function automatic logic signed [WIDTH-1:0] total(input logic signed [WIDTH-1:0] a, input logic signed [WIDTH-1:0] b,
                                                    input logic signed [WIDTH-1:0] c, input logic signed [WIDTH-1:0] d,
                                                    input logic signed [WIDTH-1:0] e);
    pair_t first_row, second_row, third_row;
    first_row  = carry_save(a, b, c, 1'b0);
    second_row = carry_save(first_row.first, first_row.second, d, 1'b0);
    third_row  = carry_save(second_row.first, second_row.second, e, 1'b0);
    return third_row.first + third_row.second;
  endfunction

  // Pick the plain movement or, at a limit, the drift less the phase and the new integral moved by the reach.
  // The subtractions are sums of complements, whose ones are folded into the constant.
  function automatic drift_t moved(input wrap_t wrapped, input logic signed [WIDTH-1:0] plain,
                                   input drift_t limited_high, input drift_t limited_low);
    if (wrapped.high) return limited_high;
    if (wrapped.low)  return limited_low;
    return candidate(plain);
  endfunction

  drift_t up_high, up_low, down_high, down_low, held_high, held_low;
  drift_t moved_up, moved_down, moved_held;
  assign up_high    = over  ? candidate(total(drift, ~phase, '0, '0, REACH - INTEGRAL_LIMIT + WIDTH'(1)))
                            : candidate(total(drift, ~phase, ~integral, ~integral_unit, REACH + WIDTH'(3)));
  assign up_low     = over  ? candidate(total(drift, ~phase, '0, '0, -REACH - INTEGRAL_LIMIT + WIDTH'(1)))
                            : candidate(total(drift, ~phase, ~integral, ~integral_unit, -REACH + WIDTH'(3)));
  assign down_high  = under ? candidate(total(drift, ~phase, '0, '0, REACH + INTEGRAL_LIMIT + WIDTH'(1)))
                            : candidate(total(drift, ~phase, ~integral, integral_unit, REACH + WIDTH'(2)));
  assign down_low   = under ? candidate(total(drift, ~phase, '0, '0, -REACH + INTEGRAL_LIMIT + WIDTH'(1)))
                            : candidate(total(drift, ~phase, ~integral, integral_unit, -REACH + WIDTH'(2)));
  assign held_high  = candidate(total(drift, ~phase, ~integral, '0, REACH + WIDTH'(2)));
  assign held_low   = candidate(total(drift, ~phase, ~integral, '0, -REACH + WIDTH'(2)));
  assign moved_up   = moved(up_wrap, drift + proportional_unit, up_high, up_low);
  assign moved_down = moved(down_wrap, drift - proportional_unit, down_high, down_low);
  assign moved_held = moved(held_wrap, drift, held_high, held_low);
  assign drift_next = vote_up ? moved_up.value : vote_down ? moved_down.value : moved_held.value;
  assign drift_held = vote_up ? moved_up.held : vote_down ? moved_down.held : moved_held.held;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      drift         <= '0;
      wandered      <= 1'b0;
      held          <= 1'b0;
      last_integral <= '0;
    end else if (start) begin
      drift         <= '0;
      wandered      <= 1'b0;
      held          <= 1'b0;
      last_integral <= '0;
    end else if (enable) begin
      drift <= drift_next;
      if (!drift_held) wandered <= 1'b1;

      // Judge each block on its balance, then on the middle gear also on its phase and integral
      if (block_end) begin
        drift         <= '0;
        wandered      <= 1'b0;
        last_integral <= integral_next;
        if (balanced && geared && drift_held && !wandered && integral_held) held <= 1'b1;
      end
    end

  assign locked = held;

endmodule
