Offset DAC span on the core alone

.include $ROOT/spice/rx_core.spice

* design currents of the bias generator's reference branches
.param i_tail_q=72u i_tail_lo=72u i_dac=195u
.param code=0

vsupply vdd 0 {vdd}

* mirror the bench currents through the bias generator's reference devices
itail_q vdd vtail_q {i_tail_q}
xmtail_q vtail_q vtail_q 0 0 sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
itail_lo vdd vtail_lo {i_tail_lo}
xmtail_lo vtail_lo vtail_lo 0 0 sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmdac vbp vbp vdd vdd sg13_lv_pmos w=960u l=1u ng=192 as=183.9p ad=182.4p ps=1043.56u pd=1032.96u
idac vbp 0 {i_dac}

* quad emitters to the tail through the T3 secondary, primary at vdd
xt3 vdd vdd vdd ep tap en xfmr_ct lp=165p ls=390p

* LO buffer collectors and quad bases at vdd through T4, inputs terminated
xt4 lo_outp vdd lo_outn lop vdd lon xfmr_ct lp=400p ls=400p
rlo_inp lo_inp 0 50
rlo_inn lo_inn 0 50

* code, swap and clock through kit buffers, clock high (comparator in reset)
vcode5 code5_src 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vcode4 code4_src 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vcode3 code3_src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode2 code2_src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode1 code1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode0 code0_src 0 {vdd * (code - 2 * floor(code / 2))}
xbc5 code5 code5_src vdd 0 sg13g2_buf_1
xbc4 code4 code4_src vdd 0 sg13g2_buf_1
xbc3 code3 code3_src vdd 0 sg13g2_buf_1
xbc2 code2 code2_src vdd 0 sg13g2_buf_1
xbc1 code1 code1_src vdd 0 sg13g2_buf_1
xbc0 code0 code0_src vdd 0 sg13g2_buf_1
xbswap swap 0 vdd 0 sg13g2_buf_1
xbclk clk vdd vdd 0 sg13g2_buf_1

* baseband load
rbb bbp bbn 2k
cbb bbp bbn 100f

xcore ep en tap lo_inp lo_inn lo_outp lo_outn lop lon bbp bbn
+ code5 code4 code3 code2 code1 code0 swap clk comp vtail_q vtail_lo vbp vdd 0 rx_core

.control
* read the output at both ends of the code range
alterparam code=0
reset
op
let out_low = v(bbp) - v(bbn)
set low = $&out_low
alterparam code=63
reset
op
let span_mv = 1000 * (v(bbp) - v(bbn) - $low) / 2
echo "span_mv = $&span_mv"
.endc
