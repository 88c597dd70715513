// PRBS checker
module rx_prbs (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        start,
  input  logic        enable,
  input  logic        prbs7,
  input  logic [15:0] window_last,
  input  logic        expired,
  input  logic [31:0] data,
  output logic        locked,
  output logic        passed,
  output logic        window_done,
  output logic [15:0] errors
);

  localparam int LOCK_WORDS = 2;

  logic [31:0] last_data, expected, predicted;
  logic [1:0]  clean_words;
  logic [15:0] words, count;
  logic        clean, mismatch;
  logic [5:0]  wrong, wrong_next;
  logic        wrong_live, wrong_last;

  // Next word of the sequence after a given word, bit 0 the oldest
  function automatic logic [31:0] successor(input logic [31:0] previous, input logic [31:0] current, input logic seven,
                                           input logic generate_bits);
    logic [63:0] history;
    logic [31:0] result;
    history = {current, previous};
    for (int i = 0; i < 32; i++) begin
      result[i] = seven ? history[25 + i] ^ history[26 + i] : history[1 + i] ^ history[4 + i];
      if (generate_bits) history[32 + i] = result[i];
    end
    return result;
  endfunction

  // Predict from the received bits. Once locked, the generator runs on its own a word ahead.
  assign predicted = successor(last_data, data, prbs7, 1'b0);

  // Errors of the present word. They are counted on the next cycle, while the window's verdict needs only
  // whether any bit was wrong.
  assign mismatch = expected != data;
  always_comb begin
    wrong_next = '0;
    for (int i = 0; i < 32; i++) wrong_next = wrong_next + 6'(expected[i] ^ data[i]);
  end

  logic [16:0] total;
  logic [15:0] saturated;
  assign total     = 17'(count) + 17'(wrong);
  assign saturated = total[16] ? 16'hffff : total[15:0];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      last_data   <= '0;
      expected    <= '0;
      clean_words <= '0;
      clean       <= 1'b0;
      locked      <= 1'b0;
      passed      <= 1'b0;
      words       <= '0;
      wrong       <= '0;
      wrong_live  <= 1'b0;
      wrong_last  <= 1'b0;
    end else begin
      last_data  <= data;
      wrong      <= wrong_next;
      wrong_live <= 1'b0;
      wrong_last <= 1'b0;
      if (start) begin
        clean_words <= '0;
        locked      <= 1'b0;
        passed      <= 1'b0;
        words       <= '0;
      end else if (enable && !passed) begin
        if (!locked) begin

          // Lock once whole words follow from the bits before them. An all-zero word also obeys the
          // recurrence, so it never counts towards lock.
          if (predicted == data && data != '0) begin
            if (clean_words == 2'(LOCK_WORDS - 1)) begin
              locked   <= 1'b1;
              expected <= successor(data, '0, prbs7, 1'b1);
              words    <= '0;
              clean    <= 1'b1;
            end
            clean_words <= clean_words + 1'b1;
          end else begin
            clean_words <= '0;
          end

        end else begin
          expected   <= successor(expected, '0, prbs7, 1'b1);
          words      <= words + 1'b1;
          clean      <= clean && !mismatch;
          wrong_live <= 1'b1;

          // Close the window, then pass or lock again
          if (words >= window_last) begin
            wrong_last  <= 1'b1;
            clean_words <= '0;
            words       <= '0;
            if (clean && !mismatch) passed <= 1'b1;
            else                    locked <= 1'b0;
          end
        end
      end
    end

  // Count the errors of each checked word, and hold the count of the last window closed
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      count       <= '0;
      errors      <= '0;
      window_done <= 1'b0;
    end else begin
      window_done <= 1'b0;

      // Leave a count after a time-out that completed no window, so that it cannot read as a clean lane. A
      // window closing on the same cycle is counted one cycle later and replaces it.
      if (expired && errors == '0) errors <= 16'hffff;

      if (wrong_live) begin
        count <= saturated;
        if (wrong_last) begin
          errors      <= saturated;
          window_done <= 1'b1;
          count       <= '0;
        end
      end
      if (start) count <= '0;
    end

endmodule
