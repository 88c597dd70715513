// Slicer offset calibration
module rx_ofscal (
  input  logic         clk,
  input  logic         reset_n,
  input  logic         start,
  input  logic         enable,
  input  logic [15:0]  err,
  input  logic [19:0]  trim_pin,
  input  logic [3:0]   settle,
  output logic [119:0] trim,
  output logic [3:0]   cal_sel,
  output logic         finished,
  output logic         failed,
  output logic [4:0]   fail_slicer
);

  localparam int SLICERS = 10;
  localparam int BLOCK = 8;
  localparam int HALF = 32;

  logic [3:0]       slicer;
  logic [4:0]       cycle;
  logic [6:0]       ones     [2];
  logic signed [5:0] code    [2];
  logic signed [1:0] heading [2];
  logic [1:0]       flips    [2];
  logic signed [5:0] flip_code [2];
  logic [5:0]       flip_distance [2];
  logic [1:0]       settled;

  logic [3:0] ones_a, ones_b, count_a, count_b;
  logic       block_end, judging;

  // Count ones of each phase. The counts are registered, so a block that ends on cycle settle + 7 is judged on
  // the cycle after, when the count of its last cycle arrives.
  always_comb begin
    ones_a = '0;
    ones_b = '0;
    for (int i = 0; i < 8; i++) begin
      ones_a = ones_a + 4'(err[2 * i]);
      ones_b = ones_b + 4'(err[2 * i + 1]);
    end
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      count_a <= '0;
      count_b <= '0;
    end else begin
      count_a <= ones_a;
      count_b <= ones_b;
    end

  assign block_end = cycle >= 5'(settle) + 5'(BLOCK - 1);

  // Judge each phase of the block that ended on the previous cycle
  // A positive trim code raises the slicer's threshold, so a block with too many ones moves the code up.
  logic [6:0]        total    [2];
  logic [1:0]        high;
  logic signed [1:0] way      [2];
  logic [5:0]        distance [2];
  always_comb
    for (int p = 0; p < 2; p++) begin
      total[p]    = ones[p] + 7'(p == 0 ? count_a : count_b);
      high[p]     = total[p] > 7'(HALF);
      way[p]      = high[p] ? 2'sd1 : -2'sd1;
      distance[p] = high[p] ? 6'(total[p] - 7'(HALF)) : 6'(7'(HALF) - total[p]);
    end

  logic signed [5:0] code_next [2];
  logic signed [5:0] flip_code_next [2];
  logic [5:0]        flip_distance_next [2];
  logic signed [1:0] heading_next [2];
  logic [1:0]        flips_next [2];
  logic [1:0]        settled_next, failing;
  always_comb
    for (int p = 0; p < 2; p++) begin
      code_next[p]          = code[p];
      flip_code_next[p]     = flip_code[p];
      flip_distance_next[p] = flip_distance[p];
      heading_next[p]       = heading[p];
      flips_next[p]         = flips[p];
      settled_next[p]       = settled[p];
      failing[p]            = 1'b0;
      if (judging && !settled[p]) begin
        heading_next[p] = way[p];
        if (heading[p] != 2'sd0 && heading[p] != way[p]) begin
          flips_next[p] = flips[p] + 1'b1;
          if (flips[p] == 2'd0) begin
            flip_code_next[p]     = code[p];
            flip_distance_next[p] = distance[p];
            code_next[p]          = code[p] + 6'(way[p]);
          end else begin
            // Keep whichever flip code left the count nearer to balance
            settled_next[p] = 1'b1;
            if (flip_distance[p] < distance[p]) code_next[p] = flip_code[p];
          end
        end else if ((high[p] && code[p] == 6'sd31) || (!high[p] && code[p] == -6'sd32)) begin
          failing[p] = 1'b1;
        end else begin
          code_next[p] = code[p] + 6'(way[p]);
        end
      end
    end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      slicer      <= '0;
      cycle       <= '0;
      trim        <= '0;
      finished    <= 1'b0;
      failed      <= 1'b0;
      fail_slicer <= '0;
      settled     <= '0;
      judging     <= 1'b0;
      for (int p = 0; p < 2; p++) begin
        ones[p]          <= '0;
        code[p]          <= '0;
        heading[p]       <= '0;
        flips[p]         <= '0;
        flip_code[p]     <= '0;
        flip_distance[p] <= '0;
      end
    end else if (start) begin
      slicer      <= '0;
      cycle       <= '0;
      trim        <= '0;
      finished    <= 1'b0;
      failed      <= 1'b0;
      fail_slicer <= '0;
      settled     <= {trim_pin[10], trim_pin[0]};
      judging     <= 1'b0;
      for (int p = 0; p < 2; p++) begin
        ones[p]    <= '0;
        code[p]    <= '0;
        heading[p] <= '0;
        flips[p]   <= '0;
      end
    end else if (enable && !finished && !failed) begin
      judging <= 1'b0;

      // Take the judgement of the last block
      if (judging) begin
        cycle <= cycle + 1'b1;
        for (int p = 0; p < 2; p++) begin
          ones[p]          <= '0;
          code[p]          <= code_next[p];
          heading[p]       <= heading_next[p];
          flips[p]         <= flips_next[p];
          flip_code[p]     <= flip_code_next[p];
          flip_distance[p] <= flip_distance_next[p];
        end
        settled <= settled_next;
        if (failing != 2'b00) begin
          failed      <= 1'b1;
          fail_slicer <= failing[1] ? 5'd11 + 5'(slicer) : 5'd1 + 5'(slicer);
        end
      end

      // Move on once both phases have settled on a code
      if (judging ? settled_next == 2'b11 && failing == 2'b00 : settled == 2'b11) begin
        cycle <= '0;
        for (int p = 0; p < 2; p++) begin
          ones[p]    <= '0;
          code[p]    <= '0;
          heading[p] <= '0;
          flips[p]   <= '0;
        end
        if (slicer == 4'(SLICERS - 1)) begin
          finished <= 1'b1;
        end else begin
          slicer  <= slicer + 1'b1;
          settled <= {trim_pin[10 + slicer + 1], trim_pin[slicer + 1]};
        end

      // Close a block, with the count of its last cycle still to add
      end else if (!judging && block_end) begin
        cycle   <= '0;
        judging <= 1'b1;
        for (int p = 0; p < 2; p++) ones[p] <= ones[p] + 7'(p == 0 ? count_a : count_b);

      end else if (!judging) begin
        cycle <= cycle + 1'b1;
        if (cycle > 5'(settle)) begin
          ones[0] <= ones[0] + 7'(count_a);
          ones[1] <= ones[1] + 7'(count_b);
        end
      end

      // Copy the working codes onto the trim bus, except on a failure, which stops the copy before the codes
      // of that block reach it
      if (failing == 2'b00) begin
        trim[6 * slicer +: 6]        <= code_next[0];
        trim[6 * (10 + slicer) +: 6] <= code_next[1];
      end
    end

  assign cal_sel = (enable && !finished && !failed) ? slicer + 4'd1 : 4'd0;

endmodule
