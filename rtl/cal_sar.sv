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
  logic [5:0] kept_high;
  logic [5:0] kept_low;
  logic [6:0] sum_high;
  logic [6:0] sum_low;
  logic [5:0] code_next_high;
  logic [5:0] code_next_low;
  logic [5:0] stored_high;
  logic [5:0] stored_low;
  logic       pass_a_high;
  logic       pass_a_low;
  logic [5:0] stored_next;
  logic       pass_a_next;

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

  // comp settles late in the cycle, so both outcomes of a decision are
  // prepared from the registers and comp only picks one at the flops.
  // Pass A keeps a bit while bbp is still below bbn, pass B with the inputs swapped.
  assign kept_high = swap ? code : code & ~decided;
  assign kept_low  = swap ? code & ~decided : code;

  // Round the mean in 7 bits, because A + B + 1 can reach 127. At LAST_B only
  // bit 0 is decided, so the sum needs no decode of step.
  assign sum_high = {1'b0, pass_a} + {1'b0, code[5:1], swap & code[0]} + 7'd1;
  assign sum_low  = {1'b0, pass_a} + {1'b0, code[5:1], !swap & code[0]} + 7'd1;

  always_comb begin
    if (step == LAST_A) begin
      code_next_high = MIDSCALE;
      code_next_low  = MIDSCALE;
    end else if (step == LAST_B) begin
      code_next_high = sum_high[6:1];
      code_next_low  = sum_low[6:1];
    end else begin
      code_next_high = kept_high | trial;
      code_next_low  = kept_low | trial;
    end
  end

  // Next code_stored and bit 0 of pass_a for either outcome. Only bit 0 is
  // decided at LAST_A, so pass A takes the other bits from code.
  always_comb begin
    stored_high = code_stored;
    stored_low  = code_stored;
    pass_a_high = pass_a[0];
    pass_a_low  = pass_a[0];
    if (start) begin
      stored_high = 6'd0;
      stored_low  = 6'd0;
    end else if (cal_en && step != 5'd0) begin
      stored_high = code_next_high ^ MIDSCALE;
      stored_low  = code_next_low ^ MIDSCALE;
      if (step == LAST_A) begin
        pass_a_high = kept_high[0];
        pass_a_low  = kept_low[0];
      end
    end
  end

  cal_sar_pick pick (
      .comp  (comp),
      .high  ({stored_high, pass_a_high}),
      .low   ({stored_low, pass_a_low}),
      .picked({stored_next, pass_a_next})
  );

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
      code_stored <= stored_next;
      pass_a[0]   <= pass_a_next;

      if (start) begin
        // Restart from midscale on every rising edge of cal_en
        step        <= 5'd1;
        swap        <= 1'b0;
        cal_done    <= 1'b0;
      end else if (!cal_en) begin
        // Abandon a search when cal_en falls, holding code and cal_done
        step <= 5'd0;
        swap <= 1'b0;
      end else if (step != 5'd0) begin
        if (step == LAST_A) begin
          pass_a[5:1] <= code[5:1];
          swap        <= 1'b1;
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

// Decision pick, a module of its own so that synthesis keeps comp one mux
// away from the flops
module cal_sar_pick (
    input  logic       comp,
    input  logic [6:0] high,
    input  logic [6:0] low,
    output logic [6:0] picked
);

  assign picked = comp ? high : low;

endmodule
