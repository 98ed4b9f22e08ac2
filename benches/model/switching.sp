Switching core at two RF current levels, for the model fit

* IF at 1/244 of the LO, so that one IF period of 4.0066 ns holds 244 LO and
* 245 RF periods. The output pole near 0.4 GHz takes 0.5 dB off this IF
* against 100 MHz, which the output admittance below corrects.
.param lo_freq=60.9g rf_freq={lo_freq * 245 / 244}
.param lo_emf=0.4472 code=32

vcc vdd_src 0 {vdd}
vsupply vdd_src vdd 0
xbias bias1 bias2 bias_gm vtail_lo vtail_q vbp vdd 0 bias_gen

* LO from 50 ohm a side
vlop lo_src_p 0 sin(0 {lo_emf} {lo_freq} 0 0 0)
vlon lo_src_n 0 sin(0 {lo_emf} {lo_freq} 0 0 180)
rlop lo_src_p lo_inp 50
rlon lo_src_n lo_inn 50
xlo lo_inp lo_inn lo_outp lo_outn vtail_lo vdd 0 lo_buffer
xt4 lo_outp vdd lo_outn lop vdd lon xfmr_ct lp=400p ls=400p

* Stand in for the Gm stage with RF current into the T3 primary. Its level
* steps up after one IF period, and the output settles for 1.5 ns, four
* time constants of its pole.
vlevel level 0 pwl(0 40u 5.0066n 40u 5.0566n 2.8m)
brf rf_p rf_n i = v(level) * sin(2 * pi * {rf_freq} * time)
xt3 rf_p vdd rf_n ep_coil tap en_coil xfmr_ct lp=165p ls=390p
vsense_ep ep_coil ep 0
vsense_en en_coil en 0
xquad ep en tap lop lon bbp bbn vtail_q vdd 0 quad

* code 32 through kit buffers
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

* comparator inputs on the baseband, clock held high (reset)
vclk clk 0 {vdd}
vswap swap 0 0
xcomp bbp bbn swap clk comp vtail_q vdd 0 comparator

* bench load, and a probe for the output admittance
rload bbp bbn 2k
cload bbp bbn 100f
iprobe bbn bbp dc 0 ac 0

* The bias loops find their operating point here without the nodesets of the
* channel benches, and fail to with them.
.options klu chgtol=1e-13 vntol=1e-5 abstol=1e-10

.control
set appendwrite

* drive 1 A into bbp at the IF of this bench, LO at rest
alter @iprobe[acmag]=1
ac lin 1 249.59meg 249.59meg
let output_v = v(bbp) - v(bbn)
settype notype output_v
write switching_ac.raw output_v
destroy all
alter @iprobe[acmag]=0

* convert both levels, stopping off the grid of the step (benches/model/channel.sp)
save v(bbp) v(bbn) i(vsense_ep) i(vsense_en) v(level)
tran 0.8p 10.5636n 0 0.8p
write switching.raw v(bbp) v(bbn) i(vsense_ep) i(vsense_en) v(level)
.endc
.end
