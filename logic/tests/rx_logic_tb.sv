// rx_logic cocotb wrapper

`timescale 1ns / 1ps

module rx_logic_tb (
  input  logic        clk250_i,
  input  logic        rst_ni,
  input  logic [15:0] half_word_i,
  input  logic [5:0]  reg_addr_i,
  input  logic [15:0] reg_wdata_i,
  input  logic        reg_we_i,
  output logic [15:0] reg_rdata_o,
  output logic [15:0] word_o,
  output logic        clk125_o,
  output logic [5:0]  phase_code_o,
  output logic [7:0]  status_o,
  output logic [14:0] ctle_en_o,
  output logic        ctle_cal_o,
  output logic [6:0]  trim_d0_o,
  output logic [6:0]  trim_d1_o,
  output logic [6:0]  trim_e0_o,
  output logic [6:0]  trim_e1_o,
  output logic        pi_d_sa_o,
  output logic        pi_d_sb_o,
  output logic [15:0] pi_d_w_o,
  output logic        pi_e_sa_o,
  output logic        pi_e_sb_o,
  output logic [15:0] pi_e_w_o,
  output logic [79:0] controls_o
);

  // Drive data and edge samples as one vector to halve the writes per half-word.
  rx_logic u_rx_logic (
    .clk250_i,
    .rst_ni,
    .dout_i      (half_word_i[7:0]),
    .eout_i      (half_word_i[15:8]),
    .ctle_en_o,
    .ctle_cal_o,
    .trim_d0_o,
    .trim_d1_o,
    .trim_e0_o,
    .trim_e1_o,
    .pi_d_sa_o,
    .pi_d_sb_o,
    .pi_d_w_o,
    .pi_e_sa_o,
    .pi_e_sb_o,
    .pi_e_w_o,
    .word_o,
    .clk125_o,
    .phase_code_o,
    .status_o,
    .reg_addr_i,
    .reg_wdata_i,
    .reg_we_i,
    .reg_rdata_o
  );

  // Pack the analog controls so the harness reads them in one access per half-word.
  assign controls_o = {pi_e_w_o, pi_e_sb_o, pi_e_sa_o,
                       pi_d_w_o, pi_d_sb_o, pi_d_sa_o,
                       trim_e1_o, trim_e0_o, trim_d1_o, trim_d0_o,
                       ctle_cal_o, ctle_en_o};

endmodule
