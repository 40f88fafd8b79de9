// Half-word to word assembly

module deser16 (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [7:0]  dout_i,
  input  logic [7:0]  eout_i,
  output logic        clk125_o,
  output logic [15:0] data_o,
  output logic [15:0] edge_o
);

  logic        div_q;
  logic [7:0]  first_data_q, first_edge_q;
  logic [15:0] data_q, edge_q;

  // The word registers load on the clk250 edge where clk125 falls, so they are
  // stable for a whole clk250 period on either side of every clk125 rising edge.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      div_q        <= 1'b0;
      first_data_q <= '0;
      first_edge_q <= '0;
      data_q       <= '0;
      edge_q       <= '0;
    end else begin
      div_q <= ~div_q;
      if (!div_q) begin
        first_data_q <= dout_i;
        first_edge_q <= eout_i;
      end else begin
        data_q <= {dout_i, first_data_q};
        edge_q <= {eout_i, first_edge_q};
      end
    end
  end

  // clk125 is a divided clock from a flop, constrained as a generated clock
  assign clk125_o = div_q;
  assign data_o   = data_q;
  assign edge_o   = edge_q;

endmodule
