// Second-order bang-bang loop filter

module cdr_loop (
  input  logic               clk_i,
  input  logic               rst_ni,
  input  logic signed [5:0]  vote_i,
  input  logic [1:0]         kp_shift_i,
  input  logic [3:0]         ki_shift_i,
  input  logic               freeze_i,
  input  logic               clear_i,
  input  logic               load_i,
  input  logic [5:0]         load_code_i,
  output logic signed [15:0] freq_o,
  output logic signed [1:0]  sign_o,
  output logic [5:0]         code_o
);

  // Limit f to 0.5 code a word, five times the 0.1 code a word of a 200 ppm offset. At the
  // reset Ki, 2 MHz jitter swings f by 0.06 code a word at most, so the limit does not bind
  // while tracking, and a loop that runs away on a closed eye cannot wind f far off.
  localparam logic signed [16:0] FreqMax = 17'sd2048;
  localparam logic signed [16:0] FreqMin = -17'sd2048;

  logic [17:0]        phase_q, phase_d;
  logic signed [15:0] freq_q, freq_d;
  logic [17:0]        kp_step, kp_term;
  logic signed [16:0] ki_step, ki_term, freq_sum;
  logic [1:0]         kp_shift;
  logic [3:0]         ki_shift;

  always_comb begin
    // Limit the gain codes
    kp_shift = (kp_shift_i > 2'd2) ? 2'd2 : kp_shift_i;
    ki_shift = (ki_shift_i < 4'd6) ? 4'd6 : (ki_shift_i > 4'd12) ? 4'd12 : ki_shift_i;

    // Take the sign of the vote
    if (freeze_i || vote_i == 6'sd0) begin
      sign_o = 2'sd0;
    end else if (vote_i > 6'sd0) begin
      sign_o = 2'sd1;
    end else begin
      sign_o = -2'sd1;
    end

    // Scale by Kp and Ki in 6.12 fixed point
    kp_step = 18'd4096 >> kp_shift;
    ki_step = 17'sd4096 >>> ki_shift;
    case (sign_o)
      2'sd1: begin
        kp_term = kp_step;
        ki_term = ki_step;
      end
      -2'sd1: begin
        kp_term = -kp_step;
        ki_term = -ki_step;
      end
      default: begin
        kp_term = '0;
        ki_term = '0;
      end
    endcase

    // Update phase with the old frequency, then the frequency with saturation
    phase_d  = phase_q + kp_term + {{2{freq_q[15]}}, freq_q};
    freq_sum = 17'(freq_q) + ki_term;
    if (freq_sum > FreqMax) begin
      freq_d = signed'(FreqMax[15:0]);
    end else if (freq_sum < FreqMin) begin
      freq_d = signed'(FreqMin[15:0]);
    end else begin
      freq_d = signed'(freq_sum[15:0]);
    end

    // Clear the frequency alone, or override the phase as well
    if (clear_i) freq_d = '0;
    if (load_i) begin
      phase_d = {load_code_i, 12'd0};
      freq_d  = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q <= '0;
      freq_q  <= '0;
    end else begin
      phase_q <= phase_d;
      freq_q  <= freq_d;
    end
  end

  assign freq_o  = freq_q;
  assign code_o  = phase_q[17:12];

endmodule
