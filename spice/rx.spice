* rx: the whole receive channel

.include frontend.spice
.include rx_core.spice

.subckt rx rf_in lo_p lo_n bb_p bb_n clk clk_buf code5 code4 code3 code2 code1 code0 swap comp vdd vss

* bias
xbias bias1 bias2 bias_gm vtail_lo vtail_q vbp vdd vss bias_gen

* LNA and transconductor into the quad emitters
xfe rf_in ep en tap bias1 bias2 bias_gm vdd vss frontend

* LO to the quad bases, both centre taps at vdd
* resonates with the buffer collectors, the quad bases and their wires near 61 GHz
xt4 lo_outp vdd lo_outn lop vdd lon xfmr_ct lp=400p ls=400p

* drawn core
xcore ep en tap lo_p lo_n lo_outp lo_outn lop lon bb_p bb_n
+ code5_a code4_a code3_a code2_a code1_a code0_a swap_a clk_buf comp_a vtail_q vtail_lo vbp vdd vss rx_core

* logic signals through kit buffers
xbc5 code5_a code5 vdd vss sg13g2_buf_1
xbc4 code4_a code4 vdd vss sg13g2_buf_1
xbc3 code3_a code3 vdd vss sg13g2_buf_1
xbc2 code2_a code2 vdd vss sg13g2_buf_1
xbc1 code1_a code1 vdd vss sg13g2_buf_1
xbc0 code0_a code0 vdd vss sg13g2_buf_1
xbswap swap_a swap vdd vss sg13g2_buf_1
xbcomp comp comp_a vdd vss sg13g2_buf_1

* one buffered clock for the comparator and the SAR, so that both see the same edge
xbclk clk_buf clk vdd vss sg13g2_buf_4

* supply decoupling, 8 x 1.35 pF
xcdec vdd vss cap_cmim w=30e-6 l=30e-6 m=8

.ends
