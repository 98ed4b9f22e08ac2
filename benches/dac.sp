offset DAC span

.param code=0

vcc vdd 0 {vdd}
xbias bias1 bias2 bias_gm vtail_lo vtail_q vbp vdd 0 bias_gen

* bias the quad through T3 and T4 as in the channel
xt4 lo_outp vdd lo_outn lop vdd lon xfmr_ct lp=120p ls=160p
xt3 rf_p vdd rf_n ep tap en xfmr_ct lp=165p ls=390p
xquad ep en tap lop lon bbp bbn vtail_q vdd 0 quad

* drive the code through kit buffers
vcode5 code5_src 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vcode4 code4_src 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vcode3 code3_src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode2 code2_src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode1 code1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode0 code0_src 0 {vdd * (code - 2 * floor(code / 2))}
xbuf5 code5 code5_src vdd 0 sg13g2_buf_1
xbuf4 code4 code4_src vdd 0 sg13g2_buf_1
xbuf3 code3 code3_src vdd 0 sg13g2_buf_1
xbuf2 code2 code2_src vdd 0 sg13g2_buf_1
xbuf1 code1 code1_src vdd 0 sg13g2_buf_1
xbuf0 code0 code0_src vdd 0 sg13g2_buf_1
xdac code5 code4 code3 code2 code1 code0 bbp bbn vbp vdd 0 offset_dac

* load the baseband
rload bbp bbn 2k
cload bbp bbn 100f

.options method=gear reltol=1e-4

.control
* read the output at both ends of the code range
op
let out_low = v(bbp) - v(bbn)
set low = $&out_low
alterparam code=63
reset
op
let out_high = v(bbp) - v(bbn)
let span_mv = 1000 * (out_high - $low) / 2
echo "span_mv = $&span_mv"
.endc

.end
