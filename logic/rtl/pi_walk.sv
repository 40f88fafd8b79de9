// Interpolator line walker

module pi_walk #(
  parameter int ResetCode = 0
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [5:0]  target_i,
  output logic        sa_o,
  output logic        sb_o,
  output logic [15:0] w_o
);

  localparam int         ResetQuadrant = ResetCode / 16;
  localparam int         ResetStep     = ResetCode % 16;
  localparam logic       ResetSa       = (ResetQuadrant == 1) || (ResetQuadrant == 2);
  localparam logic       ResetSb       = (ResetQuadrant == 2) || (ResetQuadrant == 3);
  localparam logic [4:0] ResetCount    = (ResetQuadrant == 0 || ResetQuadrant == 2) ?
                                         5'(ResetStep) : 5'(16 - ResetStep);

  logic        sa_q, sa_d, sb_q, sb_d;
  logic [4:0]  count_q, count_d;
  logic [15:0] w_q, w_d;
  logic [5:0]  code, diff;
  logic        canonical, up;

  always_comb begin
    // Decode the phase of the present lines
    if (count_q == 5'd0) begin
      code = sa_q ? 6'd32 : 6'd0;
    end else if (count_q == 5'd16) begin
      code = sb_q ? 6'd48 : 6'd16;
    end else begin
      case ({sa_q, sb_q})
        2'b00:   code = {1'b0, count_q};
        2'b10:   code = 6'd32 - {1'b0, count_q};
        2'b11:   code = 6'd32 + {1'b0, count_q};
        default: code = 6'd0 - {1'b0, count_q};
      endcase
    end

    // A boundary code has one canonical select pattern
    canonical = 1'b1;
    if (count_q == 5'd16) canonical = (sa_q != sb_q);
    if (count_q == 5'd0)  canonical = (sa_q == sb_q);

    diff = target_i - code;
    up   = (diff <= 6'd32);

    // Take one step: a count change or a select flip, never both
    sa_d    = sa_q;
    sb_d    = sb_q;
    count_d = count_q;
    if (diff == 6'd0) begin
      if (!canonical) begin
        if (count_q == 5'd16) sa_d = ~sa_q;
        else                  sb_d = ~sb_q;
      end
    end else if (up && sa_q == sb_q) begin
      if (count_q == 5'd16) sa_d = ~sa_q;
      else                  count_d = count_q + 5'd1;
    end else if (up) begin
      if (count_q == 5'd0) sb_d = ~sb_q;
      else                 count_d = count_q - 5'd1;
    end else if (sa_q == sb_q) begin
      if (count_q == 5'd0) sb_d = ~sb_q;
      else                 count_d = count_q - 5'd1;
    end else begin
      if (count_q == 5'd16) sa_d = ~sa_q;
      else                  count_d = count_q + 5'd1;
    end

    // Build the thermometer for bank B
    w_d = 16'((17'd1 << count_d) - 17'd1);
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sa_q    <= ResetSa;
      sb_q    <= ResetSb;
      count_q <= ResetCount;
      w_q     <= 16'((32'd1 << ResetCount) - 32'd1);
    end else begin
      sa_q    <= sa_d;
      sb_q    <= sb_d;
      count_q <= count_d;
      w_q     <= w_d;
    end
  end

  assign sa_o   = sa_q;
  assign sb_o   = sb_q;
  assign w_o    = w_q;

endmodule
