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
  logic [15:0] samples;

  always_comb begin
    bits    = {data_i, prev_data_q};
    samples = {edge_i[14:0], prev_edge_q};
    vote_o  = '0;

    // Count early as +1 and late as -1
    for (int k = 0; k < 16; k++) begin
      if (bits[k] != bits[k+1]) begin
        if (samples[k] == bits[k]) begin
          vote_o = vote_o + 6'sd1;
        end else begin
          vote_o = vote_o - 6'sd1;
        end
      end
    end
  end

endmodule
