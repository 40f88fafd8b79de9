// Alexander phase detector

module bbpd (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic [15:0]       data_i,
  input  logic [15:0]       edge_i,
  output logic signed [5:0] vote_o
);

  logic prev_data_q, prev_edge_q;

  // The edge sample after data bit 15 is voted one word later, once the next
  // word's bit 0 is known, so every edge sample is used exactly once.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      prev_data_q <= 1'b0;
      prev_edge_q <= 1'b0;
    end else begin
      prev_data_q <= data_i[15];
      prev_edge_q <= edge_i[15];
    end
  end

  logic [16:0] bits;
  logic [15:0] samples, transition, early, late;

  // Count early as +1 and late as -1
  assign bits       = {data_i, prev_data_q};
  assign samples    = {edge_i[14:0], prev_edge_q};
  assign transition = bits[16:1] ^ bits[15:0];
  assign early      = transition & ~(samples ^ bits[15:0]);
  assign late       = transition & (samples ^ bits[15:0]);
  assign vote_o     = 6'($countones(early)) - 6'($countones(late));

endmodule
