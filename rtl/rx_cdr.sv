// Clock recovery loop
module rx_cdr (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        start,
  input  logic        enable,
  input  logic        acquiring,
  input  logic        valid,
  input  logic [31:0] data,
  input  logic [15:0] err,
  input  logic [5:0]  start_code,
  input  logic [15:0] gain,
  input  logic [7:0]  gear,
  input  logic [8:0]  lock_bound,
  input  logic [3:0]  hold_bound,
  output logic [5:0]  pi,
  output logic        locked
);

  localparam int FRACTION = 16;
  localparam logic signed [23:0] ONE = 24'sd1 <<< FRACTION;
  localparam logic signed [23:0] INTEGRAL_LIMIT = ONE >>> 1;

  logic [31:0] last_data;
  logic [15:0] last_err;
  logic        last_valid;
  logic signed [2:0] earlier_symbol;
  logic signed [2:0] symbols [18];
  logic signed [7:0] detector;
  logic signed [23:0] vote, integral, phase;
  logic signed [23:0] integral_next, phase_sum, phase_next;
  logic [5:0]  pi_next;
  logic [7:0]  updates;
  logic [8:0]  early, late, early_total, late_total, difference;
  logic        geared, held, wandered;
  logic [3:0]  proportional_shift, integral_shift;
  logic signed [27:0] drift, drift_next;
  logic signed [23:0] last_integral;
  logic signed [23:0] integral_change, hold_limit;
  logic        drift_held, integral_held;

  // Acquire on the wide gains, prove lock on the middle ones, then track on the narrow ones. The middle
  // gear settles the integral that the wide gains leave a few steps off, which the tracking gains alone
  // cannot carry on the share of cycles that R0 windows give them. The loop stays in the middle gear once a
  // block has balanced, because falling back to the wide gains throws away the integral it has learned.
  always_comb
    if (acquiring && !geared) begin
      proportional_shift = gain[11:8];
      integral_shift     = gain[15:12];
    end else if (acquiring) begin
      proportional_shift = gear[3:0];
      integral_shift     = gear[7:4];
    end else begin
      proportional_shift = gain[3:0];
      integral_shift     = gain[7:4];
    end

  function automatic logic signed [2:0] level(input logic msb, input logic lsb);
    case ({msb, lsb})
      2'b00:   return -3'sd3;
      2'b01:   return -3'sd1;
      2'b11:   return 3'sd1;
      default: return 3'sd3;
    endcase
  endfunction

  // Mueller-Muller on the +3 symbols of the previous word
  always_comb begin
    symbols[0] = earlier_symbol;
    for (int j = 0; j < 16; j++)
      symbols[j + 1] = level(last_data[2 * j], last_data[2 * j + 1]);
    symbols[17] = level(data[0], data[1]);
    detector = '0;
    for (int j = 1; j < 17; j++)
      if (symbols[j] == 3'sd3) begin
        if (last_err[j - 1]) detector = detector + 8'(symbols[j - 1]) - 8'(symbols[j + 1]);
        else                 detector = detector - 8'(symbols[j - 1]) + 8'(symbols[j + 1]);
      end
  end

  // Second-order loop filter, moving the interpolator by at most one code. The integral path adds to the
  // phase every cycle, so the frequency it holds does not depend on how often the detector speaks.
  always_comb begin
    vote = !last_valid ? 24'sd0 : detector > 0 ? 24'sd1 : (detector < 0 ? -24'sd1 : 24'sd0);
    integral_next = integral + (vote <<< (FRACTION - integral_shift));
    if (integral_next > INTEGRAL_LIMIT) integral_next = INTEGRAL_LIMIT;
    if (integral_next < -INTEGRAL_LIMIT) integral_next = -INTEGRAL_LIMIT;
    phase_sum = phase + (vote <<< (FRACTION - proportional_shift)) + integral_next;
    pi_next = pi;
    phase_next = phase_sum;
    if (phase_sum >= ONE) begin
      pi_next = pi + 1'b1;
      phase_next = phase_sum - ONE;
    end else if (phase_sum <= -ONE) begin
      pi_next = pi - 1'b1;
      phase_next = phase_sum + ONE;
    end
    if (phase_next >= ONE) phase_next = ONE - 24'sd1;
    if (phase_next <= -ONE) phase_next = -ONE + 24'sd1;
  end

  // Balance of early and late votes over 256 updates
  assign early_total = early + 9'(vote > 0);
  assign late_total  = late + 9'(vote < 0);
  assign difference  = early_total > late_total ? early_total - late_total : late_total - early_total;

  // Movement of the interpolator beyond what the integral path predicts. It must stay within two codes for
  // the whole block, because a slipping loop can still end a block balanced. Its phase sweeps the eye in runs
  // of early and late votes, which push the proportional path far either way inside the block.
  assign drift_next = drift + 28'(phase_next) - 28'(phase) - 28'(integral_next) +
                      (pi_next == pi ? 28'sd0 : pi_next == pi + 1'b1 ? 28'(ONE) : -28'(ONE));
  assign drift_held = drift_next <= 28'(ONE <<< 1) && drift_next >= -28'(ONE <<< 1);

  // Change of the integral since the end of the previous block, against the bound in 2^-10 codes a cycle
  assign integral_change = integral_next - last_integral;
  assign hold_limit      = $signed(24'(hold_bound)) <<< (FRACTION - 10);
  assign integral_held   = integral_change < hold_limit && integral_change > -hold_limit;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      last_data      <= '0;
      last_err       <= '0;
      last_valid     <= 1'b0;
      earlier_symbol <= '0;
    end else begin
      last_data      <= data;
      last_err       <= err;
      last_valid     <= valid;
      earlier_symbol <= level(last_data[30], last_data[31]);
    end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      pi       <= 6'd16;
      integral <= '0;
      phase    <= '0;
      updates  <= '0;
      early    <= '0;
      late     <= '0;
      geared   <= 1'b0;
      held     <= 1'b0;
      drift    <= '0;
      wandered <= 1'b0;
      last_integral <= '0;
    end else if (start) begin
      pi       <= start_code;
      integral <= '0;
      phase    <= '0;
      updates  <= '0;
      early    <= '0;
      late     <= '0;
      geared   <= 1'b0;
      held     <= 1'b0;
      drift    <= '0;
      wandered <= 1'b0;
      last_integral <= '0;
    end else if (enable) begin
      pi       <= pi_next;
      integral <= integral_next;
      phase    <= phase_next;
      drift    <= drift_next;
      if (!drift_held) wandered <= 1'b1;
      if (last_valid) updates <= updates + 1'b1;

      // Judge each block on its balance, then on the middle gear also on its phase and integral
      if (last_valid && updates == 8'd255) begin
        early         <= '0;
        late          <= '0;
        drift         <= '0;
        wandered      <= 1'b0;
        last_integral <= integral_next;
        if (difference <= lock_bound) begin
          geared <= 1'b1;
          if (geared && drift_held && !wandered && integral_held) held <= 1'b1;
        end
      end else if (last_valid) begin
        early <= early_total;
        late  <= late_total;
      end
    end

  assign locked = held;

endmodule
