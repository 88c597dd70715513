// Bus deserialiser
module rx_deser (
  input  logic        clk,
  input  logic        reset_n,
  input  logic [3:0]  a_msb, a_lsb, a_err, b_msb, b_lsb, b_err,
  output logic [31:0] data,
  output logic [15:0] err
);

  logic [3:0] first_a_msb, first_a_lsb, first_a_err, first_b_msb, first_b_lsb, first_b_err;

  // Capture tick 0 on the falling edge
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      {first_a_msb, first_a_lsb, first_a_err} <= '0;
      {first_b_msb, first_b_lsb, first_b_err} <= '0;
    end else begin
      {first_a_msb, first_a_lsb, first_a_err} <= {a_msb, a_lsb, a_err};
      {first_b_msb, first_b_lsb, first_b_err} <= {b_msb, b_lsb, b_err};
    end

  // Interleave both ticks into one word
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      data <= '0;
      err  <= '0;
    end else begin
      for (int i = 0; i < 4; i++) begin
        data[4 * i]          <= first_a_msb[i];
        data[4 * i + 1]      <= first_a_lsb[i];
        data[4 * i + 2]      <= first_b_msb[i];
        data[4 * i + 3]      <= first_b_lsb[i];
        data[16 + 4 * i]     <= a_msb[i];
        data[16 + 4 * i + 1] <= a_lsb[i];
        data[16 + 4 * i + 2] <= b_msb[i];
        data[16 + 4 * i + 3] <= b_lsb[i];
        err[2 * i]           <= first_a_err[i];
        err[2 * i + 1]       <= first_b_err[i];
        err[8 + 2 * i]       <= a_err[i];
        err[8 + 2 * i + 1]   <= b_err[i];
      end
    end

endmodule
