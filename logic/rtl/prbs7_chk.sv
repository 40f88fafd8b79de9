// Self-synchronising PRBS7 checker

module prbs7_chk #(
  parameter int LockWords = 32
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [15:0] data_i,
  input  logic        clear_i,
  output logic [4:0]  word_errors_o,
  output logic [15:0] error_count_o,
  output logic        lock_o
);

  logic [6:0]  history_q;
  logic [22:0] bits;
  logic [15:0] mismatch;
  logic [4:0]  errors_d, errors_q;
  logic [15:0] count_q, count_d;
  logic [5:0]  clean_q, clean_d;
  logic        lock_q, lock_d;
  logic [16:0] count_sum;

  // Predict each bit from the two taps seven and six bits back
  assign bits     = {data_i, history_q};
  assign mismatch = bits[22:7] ^ bits[16:1] ^ bits[15:0];

  // An all-zero word satisfies the recurrence but never occurs in PRBS7
  assign errors_d = (data_i == 16'd0) ? 5'd16 : 5'($countones(mismatch));

  assign count_sum = {1'b0, count_q} + 17'(errors_d);

  always_comb begin
    // Saturate the error counter
    count_d = count_sum[16] ? 16'hffff : count_sum[15:0];
    if (clear_i) count_d = '0;

    // Lock after clean words, drop it on more errors than one bit error makes
    clean_d = clean_q;
    lock_d  = lock_q;
    if (errors_d != 5'd0) begin
      clean_d = '0;
    end else if (clean_q != 6'(LockWords)) begin
      clean_d = clean_q + 6'd1;
    end
    if (clean_d == 6'(LockWords)) begin
      lock_d = 1'b1;
    end else if (errors_d > 5'd3) begin
      lock_d = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q <= '0;
      errors_q  <= '0;
      count_q   <= '0;
      clean_q   <= '0;
      lock_q    <= 1'b0;
    end else begin
      history_q <= data_i[15:9];
      errors_q  <= errors_d;
      count_q   <= count_d;
      clean_q   <= clean_d;
      lock_q    <= lock_d;
    end
  end

  assign word_errors_o = errors_q;
  assign error_count_o = count_q;
  assign lock_o        = lock_q;

endmodule
