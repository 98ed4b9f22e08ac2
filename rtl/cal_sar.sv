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

  // The DAC needs more than one clock to settle its steps of 16, 8 and 4
  // codes and the return to mid-scale, so the clock after each of them is a
  // wait, and its decision is not used.
  localparam logic [4:0] LAST_A = 5'd9;
  localparam logic [4:0] LAST_B = 5'd19;

  logic       cal_en_last;
  logic [4:0] step;
  logic [5:0] code_stored;
  logic [5:0] pass_a;

  logic       start;
  logic [5:0] decided;
  logic [5:0] trial;
  logic       keep;
  logic [5:0] kept;
  logic [6:0] sum;
  logic [5:0] mean;
  logic [5:0] code_next;

  assign code = code_stored ^ MIDSCALE;
  assign start = cal_en && !cal_en_last;

  // Pick the bit decided at this clock, none on a wait
  always_comb begin
    case (step)
      5'd1, 5'd11: decided = 6'b100000;
      5'd3, 5'd13: decided = 6'b010000;
      5'd5, 5'd15: decided = 6'b001000;
      5'd7, 5'd17: decided = 6'b000100;
      5'd8, 5'd18: decided = 6'b000010;
      5'd9, 5'd19: decided = 6'b000001;
      default:     decided = 6'b000000;
    endcase
  end

  assign trial = decided >> 1;

  // Pass A keeps a bit while bbp is still below bbn, pass B with the inputs swapped
  assign keep = swap ? comp : !comp;
  assign kept = keep ? code : code & ~decided;

  // Round the mean in 7 bits, because A + B + 1 can reach 127
  assign sum = {1'b0, pass_a} + {1'b0, kept} + 7'd1;
  assign mean = sum[6:1];

  always_comb begin
    if (step == LAST_A) begin
      code_next = MIDSCALE;
    end else if (step == LAST_B) begin
      code_next = mean;
    end else begin
      code_next = kept | trial;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_en_last <= 1'b0;
      step        <= 5'd0;
      code_stored <= 6'd0;
      pass_a      <= 6'd0;
      swap        <= 1'b0;
      cal_done    <= 1'b0;
    end else begin
      cal_en_last <= cal_en;

      if (start) begin
        // Restart from midscale on every rising edge of cal_en
        step        <= 5'd1;
        code_stored <= 6'd0;
        swap        <= 1'b0;
        cal_done    <= 1'b0;
      end else if (!cal_en) begin
        // Abandon a search when cal_en falls, holding code and cal_done
        step <= 5'd0;
        swap <= 1'b0;
      end else if (step != 5'd0) begin
        code_stored <= code_next ^ MIDSCALE;

        if (step == LAST_A) begin
          pass_a <= kept;
          swap   <= 1'b1;
        end

        if (step == LAST_B) begin
          step     <= 5'd0;
          swap     <= 1'b0;
          cal_done <= 1'b1;
        end else begin
          step <= step + 5'd1;
        end
      end
    end
  end

endmodule
