// Reset state testbench for rx_logic

`timescale 1ns / 1ps

module reset_tb;

  localparam int OutputBits = 127;
  localparam int RunClocks  = 400;

  logic        clk250, rst_n;
  logic [7:0]  dout, eout;
  logic [5:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_we;

  logic [14:0] ctle_en;
  logic        ctle_cal;
  logic [6:0]  trim_d0, trim_d1, trim_e0, trim_e1;
  logic        pi_d_sa, pi_d_sb, pi_e_sa, pi_e_sb;
  logic [15:0] pi_d_w, pi_e_w, word, reg_rdata;
  logic        clk125;
  logic [5:0]  phase_code;
  logic [7:0]  status;

  rx_logic dut (
    .clk250_i    (clk250),
    .rst_ni      (rst_n),
    .dout_i      (dout),
    .eout_i      (eout),
    .ctle_en_o   (ctle_en),
    .ctle_cal_o  (ctle_cal),
    .trim_d0_o   (trim_d0),
    .trim_d1_o   (trim_d1),
    .trim_e0_o   (trim_e0),
    .trim_e1_o   (trim_e1),
    .pi_d_sa_o   (pi_d_sa),
    .pi_d_sb_o   (pi_d_sb),
    .pi_d_w_o    (pi_d_w),
    .pi_e_sa_o   (pi_e_sa),
    .pi_e_sb_o   (pi_e_sb),
    .pi_e_w_o    (pi_e_w),
    .word_o      (word),
    .clk125_o    (clk125),
    .phase_code_o(phase_code),
    .status_o    (status),
    .reg_addr_i  (reg_addr),
    .reg_wdata_i (reg_wdata),
    .reg_we_i    (reg_we),
    .reg_rdata_o (reg_rdata)
  );

  wire [OutputBits-1:0] outputs = {ctle_en, ctle_cal, trim_d0, trim_d1, trim_e0, trim_e1,
                                   pi_d_sa, pi_d_sb, pi_d_w, pi_e_sa, pi_e_sb, pi_e_w,
                                   word, clk125, phase_code, status, reg_rdata};

  logic [OutputBits-1:0] unknown_seen;
  int                    checks;
  logic [6:0]            prbs;

  // Record every output bit that has ever been x or z
  task automatic check_outputs();
    for (int i = 0; i < OutputBits; i++) begin
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_seen[i] = 1'b1;
    end
    checks++;
  endtask

  function automatic int count_ones(logic [OutputBits-1:0] value);
    int total = 0;
    for (int i = 0; i < OutputBits; i++) total += int'(value[i]);
    return total;
  endfunction

  initial begin
    unknown_seen = '0;
    checks       = 0;
    clk250       = 1'b0;
    rst_n        = 1'b1;
    dout         = '0;
    eout         = '0;
    reg_addr     = '0;
    reg_wdata    = '0;
    reg_we       = 1'b0;
    prbs         = 7'h7f;

    // Assert reset with no clock running
    #5 rst_n = 1'b0;
    #5 check_outputs();
    if (unknown_seen != '0) $display("unknown outputs with reset asserted and no clock");

    // Clock with reset held, then release it
    repeat (16) begin
      #2 clk250 = 1'b1;
      #2 clk250 = 1'b0;
      check_outputs();
    end
    rst_n = 1'b1;

    // Run with a PRBS7 pattern on both half-words
    for (int n = 0; n < RunClocks; n++) begin
      for (int k = 0; k < 8; k++) begin
        prbs    = {prbs[5:0], prbs[6] ^ prbs[5]};
        dout[k] = prbs[0];
      end
      eout = dout;
      #2 clk250 = 1'b1;
      #2 clk250 = 1'b0;
      check_outputs();
    end

    $display("output_bits_checked = %0d", OutputBits);
    $display("checks = %0d", checks);
    $display("reset_unknown_outputs = %0d", count_ones(unknown_seen));
    $finish;
  end

endmodule
