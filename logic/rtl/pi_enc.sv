// Data and edge interpolator control

module pi_enc (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [5:0]  loop_code_i,
  input  logic [5:0]  data_offset_i,
  output logic        data_sa_o,
  output logic        data_sb_o,
  output logic [15:0] data_w_o,
  output logic        edge_sa_o,
  output logic        edge_sb_o,
  output logic [15:0] edge_w_o
);

  logic [5:0] data_target, edge_target;

  // Place the edge clock half a UI after the loop code
  assign data_target = loop_code_i + data_offset_i;
  assign edge_target = loop_code_i + 6'd16;

  pi_walk #(
    .ResetCode(0)
  ) u_data_walk (
    .clk_i,
    .rst_ni,
    .target_i(data_target),
    .sa_o    (data_sa_o),
    .sb_o    (data_sb_o),
    .w_o     (data_w_o)
  );

  pi_walk #(
    .ResetCode(16)
  ) u_edge_walk (
    .clk_i,
    .rst_ni,
    .target_i(edge_target),
    .sa_o    (edge_sa_o),
    .sb_o    (edge_sb_o),
    .w_o     (edge_w_o)
  );

endmodule
