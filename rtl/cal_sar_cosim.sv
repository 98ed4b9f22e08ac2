// Calibration SAR for d_cosim

// ngspice vlnggen reorders scalar ports, so the SAR is wrapped with one
// vector each way. d_cosim maps the first node of a list to the MSB.
module cal_sar_cosim (
    input  logic [3:0] clk_rstn_calen_comp,
    output logic [7:0] code5to0_swap_done
);

  cal_sar sar (
      .clk     (clk_rstn_calen_comp[3]),
      .rst_n   (clk_rstn_calen_comp[2]),
      .cal_en  (clk_rstn_calen_comp[1]),
      .comp    (clk_rstn_calen_comp[0]),
      .code    (code5to0_swap_done[7:2]),
      .swap    (code5to0_swap_done[1]),
      .cal_done(code5to0_swap_done[0])
  );

endmodule
