// Slicer offset calibration

module offset_cal #(
  parameter int SettleWords  = 8,
  parameter int MeasureWords = 32
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        start_i,
  input  logic        abort_i,
  input  logic [15:0] data_i,
  input  logic [15:0] edge_i,
  output logic        busy_o,
  output logic        done_o,
  output logic [3:0]  range_o,
  output logic [27:0] trim_o
);

  typedef enum logic [2:0] {
    Idle,
    LowEnd,
    HighEnd,
    Bisect,
    Finish
  } phase_e;

  localparam int Half = MeasureWords * 4;

  phase_e             phase_q, phase_d;
  logic [7:0]         word_q, word_d;
  logic [3:0][6:0]    low_q, low_d, high_q, high_d, trim_q, trim_d;
  logic [3:0][8:0]    low_ones_q, low_ones_d, high_ones_q, high_ones_d, ones_q, ones_d;
  logic [3:0]         range_q, range_d;
  logic               done_q, done_d;
  logic [3:0][3:0]    word_ones;
  logic [6:0]         trim_value;
  logic [3:0][8:0]    ones_total;
  logic [3:0]         open_span;
  logic [6:0]         mid;
  logic signed [7:0]  width;
  logic [8:0]         low_distance, high_distance;
  logic               measured, any_open;

  // Count each slicer's ones in the word: D0, D1, E0, E1
  assign word_ones[0] = 4'($countones(data_i & 16'h5555));
  assign word_ones[1] = 4'($countones(data_i & 16'haaaa));
  assign word_ones[2] = 4'($countones(edge_i & 16'h5555));
  assign word_ones[3] = 4'($countones(edge_i & 16'haaaa));

  // Sum the ones after the settling words
  for (genvar s = 0; s < 4; s++) begin : g_ones
    assign ones_total[s] = (word_q < 8'(SettleWords)) ? 9'd0 : ones_q[s] + 9'(word_ones[s]);
  end

  always_comb begin
    phase_d     = phase_q;
    word_d      = word_q;
    low_d       = low_q;
    high_d      = high_q;
    trim_d      = trim_q;
    low_ones_d  = low_ones_q;
    high_ones_d = high_ones_q;
    ones_d      = ones_q;
    range_d     = range_q;
    done_d      = 1'b0;
    mid         = '0;
    low_distance  = '0;
    high_distance = '0;
    width       = '0;

    // Close a measurement on its last word
    measured = (word_q == 8'(SettleWords + MeasureWords - 1));
    for (int s = 0; s < 4; s++) begin
      open_span[s] = (8'(signed'(high_q[s])) - 8'(signed'(low_q[s]))) > 8'sd1;
    end
    if (phase_q != Idle && phase_q != Finish) begin
      word_d = measured ? 8'd0 : word_q + 8'd1;
      if (measured) ones_d = '0;
      else          ones_d = ones_total;
    end

    case (phase_q)
      Idle: begin
        if (start_i) begin
          phase_d = LowEnd;
          word_d  = '0;
          ones_d  = '0;
          range_d = '0;
          for (int s = 0; s < 4; s++) trim_d[s] = -7'sd63;
        end
      end

      LowEnd: begin
        if (measured) begin
          phase_d = HighEnd;
          for (int s = 0; s < 4; s++) begin
            low_d[s]      = -7'sd63;
            low_ones_d[s] = ones_total[s];
            trim_d[s]     = 7'sd63;
          end
        end
      end

      // Both ends on the same side of half means the offset is beyond the trim range
      HighEnd: begin
        if (measured) begin
          for (int s = 0; s < 4; s++) begin
            high_d[s]      = 7'sd63;
            high_ones_d[s] = ones_total[s];
            if ((low_ones_q[s] > 9'(Half)) == (ones_total[s] > 9'(Half))) begin
              range_d[s] = 1'b1;
            end
          end
          phase_d = Bisect;
        end
      end

      // Keep the two ends on opposite majorities
      Bisect: begin
        if (measured) begin
          for (int s = 0; s < 4; s++) begin
            if (open_span[s] && !range_q[s]) begin
              if ((ones_total[s] > 9'(Half)) == (low_ones_q[s] > 9'(Half))) begin
                low_d[s]      = trim_q[s];
                low_ones_d[s] = ones_total[s];
              end else begin
                high_d[s]      = trim_q[s];
                high_ones_d[s] = ones_total[s];
              end
            end
          end
        end
      end

      default: begin
        phase_d = Idle;
        done_d  = 1'b1;
      end
    endcase

    // Apply the midpoint of every open span, or finish
    if ((phase_q == HighEnd || phase_q == Bisect) && measured) begin
      any_open = 1'b0;
      for (int s = 0; s < 4; s++) begin
        width = 8'(signed'(high_d[s])) - 8'(signed'(low_d[s]));
        if (width > 8'sd1 && !range_d[s]) begin
          any_open  = 1'b1;
          mid       = low_d[s] + width[7:1];
          trim_d[s] = mid;
        end
      end
      if (!any_open) phase_d = Finish;
    end else begin
      any_open = 1'b0;
    end

    // Keep the end whose ones count is nearer half, the lower trim on a tie
    if (phase_q == Finish) begin
      for (int s = 0; s < 4; s++) begin
        low_distance  = (low_ones_q[s] > 9'(Half)) ? low_ones_q[s] - 9'(Half) : 9'(Half) - low_ones_q[s];
        high_distance = (high_ones_q[s] > 9'(Half)) ? high_ones_q[s] - 9'(Half) : 9'(Half) - high_ones_q[s];
        trim_d[s] = (high_distance < low_distance) ? high_q[s] : low_q[s];
      end
    end

    // Stop without a result
    if (abort_i) begin
      phase_d = Idle;
      done_d  = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q     <= Idle;
      word_q      <= '0;
      low_q       <= '0;
      high_q      <= '0;
      trim_q      <= '0;
      low_ones_q  <= '0;
      high_ones_q <= '0;
      ones_q      <= '0;
      range_q     <= '0;
      done_q      <= 1'b0;
    end else begin
      phase_q     <= phase_d;
      word_q      <= word_d;
      low_q       <= low_d;
      high_q      <= high_d;
      trim_q      <= trim_d;
      low_ones_q  <= low_ones_d;
      high_ones_q <= high_ones_d;
      ones_q      <= ones_d;
      range_q     <= range_d;
      done_q      <= done_d;
    end
  end

  // Convert to sign-magnitude trims
  always_comb begin
    for (int s = 0; s < 4; s++) begin
      trim_value = trim_q[s];
      trim_o[7 * s +: 7] = trim_value[6] ? {1'b1, 6'(-trim_value)} : {1'b0, trim_value[5:0]};
    end
  end

  assign busy_o  = (phase_q != Idle);
  assign done_o  = done_q;
  assign range_o = range_q;

endmodule
