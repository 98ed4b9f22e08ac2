// Offset calibration SAR

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       comp,
    output logic [5:0] code,
    output logic       swap,
    output logic       cal_done
);

  // Every flop resets to 0, so the code is held with bit 5 inverted to
  // make the reset value 32.
  localparam logic [5:0] MIDSCALE = 6'd32;

  logic       cal_en_last;
  logic [3:0] step;
  logic [5:0] code_stored;
  logic [5:0] pass_a;

  logic       start;
  logic [5:0] decided;
  logic [5:0] trial;
  logic       keep;
  logic [6:0] sum;
  logic [5:0] mean;
  logic [5:0] code_next;

  assign code = code_stored ^ MIDSCALE;
  assign start = cal_en && !cal_en_last;

  // Pick the bit decided at this clock and the trial bit after it
  always_comb begin
    case (step)
      4'd1, 4'd8:  decided = 6'b100000;
      4'd2, 4'd9:  decided = 6'b010000;
      4'd3, 4'd10: decided = 6'b001000;
      4'd4, 4'd11: decided = 6'b000100;
      4'd5, 4'd12: decided = 6'b000010;
      4'd6, 4'd13: decided = 6'b000001;
      default:     decided = 6'b000000;
    endcase
  end

  assign trial = decided >> 1;

  // Pass A keeps a bit while bbp is still below bbn, pass B with the inputs swapped
  assign keep = swap ? comp : !comp;

  // Round the mean in 7 bits, because A + B + 1 can reach 127
  assign sum = {1'b0, pass_a} + {1'b0, code} + 7'd1;
  assign mean = sum[6:1];

  always_comb begin
    code_next = code;
    if (step == 4'd7) begin
      code_next = MIDSCALE;
    end else if (step == 4'd14) begin
      code_next = mean;
    end else begin
      code_next = (keep ? code : code & ~decided) | trial;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_en_last <= 1'b0;
      step        <= 4'd0;
      code_stored <= 6'd0;
      pass_a      <= 6'd0;
      swap        <= 1'b0;
      cal_done    <= 1'b0;
    end else begin
      cal_en_last <= cal_en;

      if (start) begin
        // Restart from midscale on every rising edge of cal_en
        step        <= 4'd1;
        code_stored <= 6'd0;
        swap        <= 1'b0;
        cal_done    <= 1'b0;
      end else if (!cal_en) begin
        // Abandon a search when cal_en falls, holding code and cal_done
        step <= 4'd0;
        swap <= 1'b0;
      end else if (step != 4'd0) begin
        code_stored <= code_next ^ MIDSCALE;

        if (step == 4'd7) begin
          pass_a <= code;
          swap   <= 1'b1;
        end

        if (step == 4'd14) begin
          step     <= 4'd0;
          swap     <= 1'b0;
          cal_done <= 1'b1;
        end else begin
          step <= step + 4'd1;
        end
      end
    end
  end

endmodule
