Comparator offset, preamplifier gain and noise, for the model fit

* Hold the inputs at vdd - 0.2 V behind 200 ohm and 100 fF a side, with vdiff
* between them. The source resistors are noiseless, so that .noise gives the
* comparator's own noise.
vsup vdd 0 {vdd}
vdiff vdiff 0 0 ac 1
bsrcp srcp 0 v = {vdd - 0.2} + v(vdiff) / 2
bsrcn srcn 0 v = {vdd - 0.2} - v(vdiff) / 2
rsrcp srcp inp 200 noisy=0
csrcp inp 0 100f
rsrcn srcn inn 200 noisy=0
csrcn inn 0 100f

* clock through the kit buffer that rx uses, falling at 2 ns
vclk clk_src 0 pulse(0 {vdd} 0.975n 50p 50p 0.95n 2n)
rclk clk_src clk_drv 100
xbufclk clk clk_drv vdd 0 sg13g2_buf_4

* bias the preamplifier from the channel's own bias generator
xbias bias1 bias2 bias_gm vtail_lo vtail_q vbp vdd 0 bias_gen

vswap swap 0 0
xdut inp inn swap clk comp vtail_q vdd 0 comparator
xbufcomp comp_out comp vdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4

.control
set appendwrite

* Read the preamplifier's gain and output noise with 5 mV on the inputs, so
* that the latch, evaluating at rest, is not balanced at the operating point.
alter vdiff dc=0.005
ac lin 1 1meg 1meg
let preamp_gain = v(xdut.amp_n) - v(xdut.amp_p)
settype notype preamp_gain
write comparator_ac.raw preamp_gain
destroy all
noise v(xdut.amp_n, xdut.amp_p) vdiff dec 10 1meg 100g 0
setplot noise2
let preamp_noise_v = onoise_total
settype notype preamp_noise_v
write comparator_noise.raw preamp_noise_v
destroy all

* Halve a 20 mV window eight times, one decision a run at the falling edge at
* 2 ns, and keep every input with comp_out 50 ps before the SAR samples it.
save v(comp_out) v(vdd) v(vdiff)
set low = -0.01
set high = 0.01
repeat 8
  let middle = ($low + $high) / 2
  alter vdiff dc=$&middle
  tran 5p 3.05n
  write comparator.raw v(comp_out) v(vdd) v(vdiff)
  let level = v(comp_out)[length(v(comp_out)) - 1]
  let half = 0.5 * v(vdd)[0]
  if level > half
    set high = $&middle
  else
    set low = $&middle
  end
  destroy all
end
.endc
.end
