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

  // The code reaches bb_p - bb_n about a clock after the edge that sets it,
  // so every code step is followed by a wait whose decision is not used.
  // Each pass decides bits 5 to 1 and ends on the odd code between its two
  // last candidates, and the mean of the two passes sets bit 0.
  localparam logic [4:0] LAST_A = 5'd9;
  localparam logic [4:0] LAST_B = 5'd19;

  logic       cal_en_last;
  logic [4:0] step;
  logic [5:0] code_stored;
  logic       swap_stored;
  logic [5:0] pass_a;

  // The decode of step and swap is registered beside them, from their next
  // values, so that the next code starts at flops and the 2 ns clock is met
  // at the slow corner.
  logic       stepping;
  logic       at_last_a;
  logic       at_last_b;
  logic [5:0] cleared_high;
  logic [5:0] cleared_low;

  // Pass A plus bits 5 to 2 of pass B, summed a clock ahead of LAST_B
  logic [5:0] upper_sum;
  logic [5:0] upper_sum_carried;

  logic       start;
  logic [4:0] step_next;
  logic [5:0] decided_next;
  logic       swap_next;
  logic [5:0] decided;
  logic [5:0] trial;
  logic [5:0] kept_high;
  logic [5:0] kept_low;
  logic [5:0] mean_high;
  logic [5:0] mean_low;
  logic [5:0] code_next_high;
  logic [5:0] code_next_low;
  logic [5:0] stored_high;
  logic [5:0] stored_low;
  logic       pass_a_high;
  logic       pass_a_low;
  logic [5:0] stored_next;
  logic       pass_a_next;
  logic [5:0] code_now;

  assign code_now = code_stored ^ MIDSCALE;
  assign start = cal_en && !cal_en_last;

  // Count the steps of a search
  always_comb begin
    if (start) begin
      // Restart from midscale on every rising edge of cal_en
      step_next = 5'd1;
    end else if (!cal_en || at_last_b) begin
      // Abandon a search when cal_en falls, holding code and cal_done
      step_next = 5'd0;
    end else if (stepping) begin
      step_next = step + 5'd1;
    end else begin
      step_next = step;
    end
  end

  // Pick the bit decided at the next clock, none on a wait
  always_comb begin
    case (step_next)
      5'd1, 5'd11: decided_next = 6'b100000;
      5'd3, 5'd13: decided_next = 6'b010000;
      5'd5, 5'd15: decided_next = 6'b001000;
      5'd7, 5'd17: decided_next = 6'b000100;
      5'd9, 5'd19: decided_next = 6'b000010;
      default:     decided_next = 6'b000000;
    endcase
  end

  // Swap the comparator's inputs for pass B
  always_comb begin
    if (start || !cal_en || at_last_b) begin
      swap_next = 1'b0;
    end else if (at_last_a) begin
      swap_next = 1'b1;
    end else begin
      swap_next = swap_stored;
    end
  end

  assign decided = cleared_high | cleared_low;
  assign trial = decided >> 1;

  // comp settles late in the cycle, so both outcomes of a decision are
  // prepared from the registers and comp only picks one at the flops.
  // Pass A keeps a bit while bbp is still below bbn, pass B with the inputs swapped.
  assign kept_high = code_now & ~cleared_high;
  assign kept_low  = code_now & ~cleared_low;

  // Both pass results are odd, so their rounded mean (A + B + 1) / 2 is
  // A[5:1] + B[5:1] + 1. Bits 5 to 2 of B are final a clock before LAST_B,
  // so the sum is registered then, with bit 1 of B low and high, and LAST_B
  // only picks one. At LAST_B bit 1 of kept is bit 1 of B.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      upper_sum         <= 6'd0;
      upper_sum_carried <= 6'd0;
    end else begin
      upper_sum         <= {1'b0, pass_a[5:1]} + {1'b0, code_now[5:2], 1'b0} + 6'd1;
      upper_sum_carried <= {1'b0, pass_a[5:1]} + {1'b0, code_now[5:2], 1'b0} + 6'd2;
    end
  end

  assign mean_high = kept_high[1] ? upper_sum_carried : upper_sum;
  assign mean_low  = kept_low[1] ? upper_sum_carried : upper_sum;

  always_comb begin
    if (at_last_a) begin
      code_next_high = MIDSCALE;
      code_next_low  = MIDSCALE;
    end else if (at_last_b) begin
      code_next_high = mean_high;
      code_next_low  = mean_low;
    end else begin
      code_next_high = kept_high | trial;
      code_next_low  = kept_low | trial;
    end
  end

  // Next code_stored and bit 1 of pass_a for either outcome. Only bit 1 is
  // decided at LAST_A, so pass A takes bits 5 to 2 from code.
  always_comb begin
    stored_high = code_stored;
    stored_low  = code_stored;
    pass_a_high = pass_a[1];
    pass_a_low  = pass_a[1];
    if (start) begin
      stored_high = 6'd0;
      stored_low  = 6'd0;
    end else if (cal_en && stepping) begin
      stored_high = code_next_high ^ MIDSCALE;
      stored_low  = code_next_low ^ MIDSCALE;
      if (at_last_a) begin
        pass_a_high = kept_high[1];
        pass_a_low  = kept_low[1];
      end
    end
  end

  cal_sar_pick pick (
      .comp  (comp),
      .high  ({stored_high, pass_a_high}),
      .low   ({stored_low, pass_a_low}),
      .picked({stored_next, pass_a_next})
  );

  // The ports have flops of their own, loaded on the same edge and from the
  // same next values as code_stored and swap_stored, so that no port waits
  // behind the fanout of the next-code logic.
  cal_sar_out out (
      .clk        (clk),
      .rst_n      (rst_n),
      .stored_next(stored_next),
      .swap_next  (swap_next),
      .code       (code),
      .swap       (swap)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_en_last  <= 1'b0;
      step         <= 5'd0;
      stepping     <= 1'b0;
      at_last_a    <= 1'b0;
      at_last_b    <= 1'b0;
      cleared_high <= 6'd0;
      cleared_low  <= 6'd0;
      code_stored  <= 6'd0;
      pass_a       <= 6'd0;
      swap_stored  <= 1'b0;
      cal_done     <= 1'b0;
    end else begin
      cal_en_last  <= cal_en;
      step         <= step_next;
      stepping     <= step_next != 5'd0;
      at_last_a    <= step_next == LAST_A;
      at_last_b    <= step_next == LAST_B;
      cleared_high <= swap_next ? 6'd0 : decided_next;
      cleared_low  <= swap_next ? decided_next : 6'd0;
      swap_stored  <= swap_next;
      code_stored  <= stored_next;
      pass_a[1]    <= pass_a_next;

      if (start) begin
        cal_done <= 1'b0;
      end else if (cal_en && at_last_a) begin
        pass_a[5:2] <= code_now[5:2];
        pass_a[0]   <= 1'b1;
      end else if (cal_en && at_last_b) begin
        cal_done <= 1'b1;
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

// Output flops, a module of its own so that synthesis does not merge them
// with code_stored and swap_stored, which also feed the next-code logic
module cal_sar_out (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] stored_next,
    input  logic       swap_next,
    output logic [5:0] code,
    output logic       swap
);

  localparam logic [5:0] MIDSCALE = 6'd32;

  logic [5:0] code_held;

  // Invert bit 5 as in code_stored, so that reset gives code 32
  assign code = code_held ^ MIDSCALE;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_held <= 6'd0;
      swap      <= 1'b0;
    end else begin
      code_held <= stored_next;
      swap      <= swap_next;
    end
  end

endmodule
