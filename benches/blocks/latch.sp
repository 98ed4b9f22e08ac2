comparator latch decisions, delay and supply current

* Feed the comparator from its own supply so that its current can be read
vsup vdd 0 {vdd}
vcmp vdd_cmp 0 {vdd}

* Hold the inputs at vdd - 0.2 V behind 200 ohm and 100 fF a side
* Step vdiff in the reset phases: +5 and -5 mV to settle the SR latch,
* then +1, -1, +0.5 and -0.5 mV with swap low and again with swap high
vdiff vdiff 0 pwl(0 0 1.2n 0 1.22n 5m 3.2n 5m 3.22n -5m
+ 5.2n -5m 5.22n 1m 7.2n 1m 7.22n -1m 9.2n -1m 9.22n 0.5m 11.2n 0.5m 11.22n -0.5m
+ 13.2n -0.5m 13.22n 1m 15.2n 1m 15.22n -1m 17.2n -1m 17.22n 0.5m 19.2n 0.5m 19.22n -0.5m)
bsrcp srcp 0 v = {vdd - 0.2} + v(vdiff) / 2
bsrcn srcn 0 v = {vdd - 0.2} - v(vdiff) / 2
rsrcp srcp inp 200
csrcp inp 0 100f
rsrcn srcn inn 200
csrcn inn 0 100f

* Clock at 500 MHz, rising at odd ns with 50 ps edges, 100 ohm into a kit buffer
vclk clk_src 0 pulse(0 {vdd} 0.975n 50p 50p 0.95n 2n)
rclk clk_src clk_drv 100
xbufclk clk clk_drv vdd 0 sg13g2_buf_1

* Raise swap in the reset phase after the fourth decision
vswap swap_src 0 pwl(0 0 13.2n 0 13.25n {vdd})
rswap swap_src swap_drv 100
xbufswap swap swap_drv vdd 0 sg13g2_buf_1

xdut inp inn swap clk comp vdd_cmp 0 comparator

* Load comp with a kit buffer input in place of the SAR flop
xload comp_load comp vdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4

.control
save v(comp) v(clk) v(inp) v(inn) v(swap) v(vdd) v(vdiff) i(vcmp)
+ v(xdut.lp) v(xdut.ln) v(xdut.latch_p) v(xdut.latch_n)
tran 1p 21.5n
write latch.raw
let vmid = 0.5 * mean(v(vdd))

* Read each decision 50 ps before the next rising clock edge
meas tran comp_p1_low find v(comp) at=6.95n
meas tran comp_m1_low find v(comp) at=8.95n
meas tran comp_p05_low find v(comp) at=10.95n
meas tran comp_m05_low find v(comp) at=12.95n
meas tran comp_p1_high find v(comp) at=14.95n
meas tran comp_m1_high find v(comp) at=16.95n
meas tran comp_p05_high find v(comp) at=18.95n
meas tran comp_m05_high find v(comp) at=20.95n

* Print each decision as 1 or 0, then count the wrong ones
let p1_low = comp_p1_low gt vmid
let m1_low = comp_m1_low gt vmid
let p05_low = comp_p05_low gt vmid
let m05_low = comp_m05_low gt vmid
let p1_high = comp_p1_high gt vmid
let m1_high = comp_m1_high gt vmid
let p05_high = comp_p05_high gt vmid
let m05_high = comp_m05_high gt vmid
echo "decision_plus_1mv_swap_low = $&p1_low"
echo "decision_minus_1mv_swap_low = $&m1_low"
echo "decision_plus_0p5mv_swap_low = $&p05_low"
echo "decision_minus_0p5mv_swap_low = $&m05_low"
echo "decision_plus_1mv_swap_high = $&p1_high"
echo "decision_minus_1mv_swap_high = $&m1_high"
echo "decision_plus_0p5mv_swap_high = $&p05_high"
echo "decision_minus_0p5mv_swap_high = $&m05_high"
let wrong = (1 - p1_low) + m1_low + (1 - p05_low) + m05_low + p1_high + (1 - m1_high) + p05_high + (1 - m05_high)
echo "wrong_decisions = $&wrong"

* Time comp from the falling clock edge for 0.5 mV each way
meas tran rise_delay trig v(clk) val=$&vmid td=9.5n fall=1 targ v(comp) val=$&vmid td=9.5n rise=1
meas tran fall_delay trig v(clk) val=$&vmid td=11.5n fall=1 targ v(comp) val=$&vmid td=11.5n fall=1
let rise_ps = rise_delay * 1e12
let fall_ps = fall_delay * 1e12
echo "clk_to_comp_rise_ps = $&rise_ps"
echo "clk_to_comp_fall_ps = $&fall_ps"

* Take the peak kick-back on inp and inn while +1 mV and then -1 mV are decided
let cm_rest = 2 * vmid - 0.2
let kick_diff = abs(v(inp) - v(inn) - v(vdiff))
let kick_cm = cm_rest - 0.5 * (v(inp) + v(inn))
meas tran kick_diff_plus max kick_diff from=6n to=7n
meas tran kick_diff_minus max kick_diff from=8n to=9n
meas tran kick_cm_plus max kick_cm from=6n to=7n
meas tran kick_cm_minus max kick_cm from=8n to=9n
let kick_diff_mv = 1e3 * max(kick_diff_plus, kick_diff_minus)
let kick_cm_mv = 1e3 * max(kick_cm_plus, kick_cm_minus)
echo "kickback_differential_mv = $&kick_diff_mv"
echo "kickback_common_mode_mv = $&kick_cm_mv"

* Average the comparator supply over eight clocks
meas tran supply_current avg i(vcmp) from=5n to=21n
let current_ua = -supply_current * 1e6
echo "supply_current_ua = $&current_ua"
.endc
.end
