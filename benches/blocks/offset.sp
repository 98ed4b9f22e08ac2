Comparator offset by binary search, one mismatch sample a run

* Hold the inputs at vdd - 0.2 V behind 200 ohm and 100 fF a side, with vdiff between them
vsup vdd 0 {vdd}
vdiff vdiff 0 0
bsrcp srcp 0 v = {vdd - 0.2} + v(vdiff) / 2
bsrcn srcn 0 v = {vdd - 0.2} - v(vdiff) / 2
rsrcp srcp inp 200
csrcp inp 0 100f
rsrcn srcn inn 200
csrcn inn 0 100f

* Clock through the kit buffer that rx uses, falling at 2 ns
vclk clk_src 0 pulse(0 {vdd} 0.975n 50p 50p 0.95n 2n)
rclk clk_src clk_drv 100
xbufclk clk clk_drv vdd 0 sg13g2_buf_4

* Bias the preamplifier from the channel's own bias generator
xbias bias1 bias2 bias_gm vtail_lo vtail_q vbp vdd 0 bias_gen

vswap swap 0 0
xdut inp inn swap clk comp vtail_q vdd 0 comparator

* Load comp with the kit buffer that rx puts on it
xbufcomp comp_out comp vdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4

.control
save v(comp_out) v(vdd)

* Halve a 60 mV window ten times. Each step decides once, at the falling
* edge at 2 ns, and reads comp_out 50 ps before the SAR would sample it.
set low = -0.03
set high = 0.03
repeat 10
  let middle = ($low + $high) / 2
  alter vdiff dc=$&middle
  tran 5p 3.05n
  let level = v(comp_out)[length(v(comp_out)) - 1]
  let half = 0.5 * v(vdd)[0]
  if level > half
    set high = $&middle
  else
    set low = $&middle
  end
end
let offset_mv = 1000 * ($low + $high) / 2
echo "offset_mv = $&offset_mv"
.endc
