comparator and calibration SAR in a loop around an offset stand-in

vsup vdd 0 {vdd}

* Clock at 500 MHz, rising at odd ns with 50 ps edges, 100 ohm into the kit
* buffer that rx uses. The comparator and the SAR both take its output.
vclk clk_src 0 pulse(0 {vdd} 0.975n 50p 50p 0.95n 2n)
rclk clk_src clk_drv 100
xbufclk clk clk_drv vdd 0 sg13g2_buf_4

* Bias the comparator's preamplifier from the channel's own bias generator
xbias bias1 bias2 bias_gm vtail_lo vtail_q vbp vdd 0 bias_gen

* Run three calibrations 60 ns apart, each with rst_n low for 2 ns and cal_en
* high from 6 ns to 50 ns, then low to show that the code holds
vrst rst_n 0 pwl(0 0 2n 0 2.05n {vdd} 60n {vdd} 60.05n 0 62n 0 62.05n {vdd}
+ 120n {vdd} 120.05n 0 122n 0 122.05n {vdd})
ven cal_en 0 pwl(0 0 6n 0 6.05n {vdd} 50n {vdd} 50.05n 0 66n 0 66.05n {vdd}
+ 110n {vdd} 110.05n 0 126n 0 126.05n {vdd} 170n {vdd} 170.05n 0)

* Start the three calibrations from +40 mV, -40 mV and +2 mV
voffset offset 0 pwl(0 40m 60n 40m 60.05n -40m 120n -40m 120.05n 2m)

* Give the SAR and the bridges 10 ps delays, because their 1 ns defaults take half a clock
.model sar d_cosim simulation="$ROOT/build/cosim/cal_sar.so" delay=10p
.model to_logic adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
* The first node of each d_cosim list is the MSB of cal_sar_cosim's vector
abridge_in [clk rst_n cal_en comp_in] [d_clk d_rst_n d_cal_en d_comp] to_logic
asar [d_clk d_rst_n d_cal_en d_comp] [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_swap d_done] sar
abridge_out [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_swap d_done]
+ [sar_code5 sar_code4 sar_code3 sar_code2 sar_code1 sar_code0 sar_swap sar_done] to_analog

* Buffer every SAR output with a kit cell
xbuf5 code5 sar_code5 vdd 0 sg13g2_buf_1
xbuf4 code4 sar_code4 vdd 0 sg13g2_buf_1
xbuf3 code3 sar_code3 vdd 0 sg13g2_buf_1
xbuf2 code2 sar_code2 vdd 0 sg13g2_buf_1
xbuf1 code1 sar_code1 vdd 0 sg13g2_buf_1
xbuf0 code0 sar_code0 vdd 0 sg13g2_buf_1
xbufswap swap sar_swap vdd 0 sg13g2_buf_1
xbufdone cal_done sar_done vdd 0 sg13g2_buf_1

* Load comp with a kit buffer input in place of the SAR flop
xbufcomp comp_in comp vdd 0 sg13g2_buf_1

* Stand in for the offset DAC and loads, with bbp - bbn = offset + (code - 31.5) x 2.9 mV
* around vdd - 0.2 V behind 200 ohm and 100 fF a side, and 20 fF of DAC gates a line
ccode5 code5 0 20f
ccode4 code4 0 20f
ccode3 code3 0 20f
ccode2 code2 0 20f
ccode1 code1 0 20f
ccode0 code0 0 20f
bcode code 0 v = (32 * v(code5) + 16 * v(code4) + 8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / {vdd}
bsrcp srcp 0 v = {vdd - 0.2} + (v(offset) + (v(code) - 31.5) * 2.9m) / 2
bsrcn srcn 0 v = {vdd - 0.2} - (v(offset) + (v(code) - 31.5) * 2.9m) / 2
rsrcp srcp bbp 200
cbbp bbp 0 100f
rsrcn srcn bbn 200
cbbn bbn 0 100f

xcomp bbp bbn swap clk comp vtail_q vdd 0 comparator

.options method=gear reltol=1e-4

.control
save v(vdd) v(clk) v(rst_n) v(cal_en) v(comp) v(swap) v(cal_done) v(code) v(bbp) v(bbn) v(offset)
tran 2p 180n
write sarloop.raw
let vmid = 0.5 * mean(v(vdd))
let bbdiff = v(bbp) - v(bbn)

* Check the reset state before the first cal_en
meas tran code_start find v(code) at=5.5n
meas tran swap_start find v(swap) at=5.5n
meas tran done_start find v(cal_done) at=5.5n
let code_value = floor(code_start + 0.5)
let swap_value = swap_start gt vmid
let done_value = done_start gt vmid
echo "code_before_cal_en = $&code_value"
echo "swap_before_cal_en = $&swap_value"
echo "cal_done_before_cal_en = $&done_value"

* Measure the final code, cal_done, the residual bbp - bbn and the code 8 ns after cal_en falls
foreach run 0 1 2
  let start = $run * 60n
  let t_en = start + 5n
  let t_code = start + 49.5n
  let t_from = start + 47n
  let t_to = start + 49n
  let t_hold = start + 58n
  meas tran en_time_$run when v(cal_en)=$&vmid rise=1 td=$&t_en
  meas tran done_time_$run when v(cal_done)=$&vmid rise=1 td=$&t_en
  meas tran code_end_$run find v(code) at=$&t_code
  meas tran code_hold_$run find v(code) at=$&t_hold
  meas tran done_hold_$run find v(cal_done) at=$&t_hold
  meas tran residual_$run avg bbdiff from=$&t_from to=$&t_to
end

* Count the rising clock edges (at 1 + 2k ns) from cal_en to cal_done
let clocks = floor((done_time_0 - 1n) / 2n) - floor((en_time_0 - 1n) / 2n)
let code_value = floor(code_end_0 + 0.5)
let held = floor(code_hold_0 + 0.5)
let done_held = done_hold_0 gt vmid
let residual = residual_0 * 1e3
echo "code_plus_40mv = $&code_value"
echo "clocks_plus_40mv = $&clocks"
echo "residual_plus_40mv_mv = $&residual"
echo "code_held_plus_40mv = $&held"
echo "cal_done_held_plus_40mv = $&done_held"
let code_pos = code_value

let clocks = floor((done_time_1 - 1n) / 2n) - floor((en_time_1 - 1n) / 2n)
let code_value = floor(code_end_1 + 0.5)
let held = floor(code_hold_1 + 0.5)
let residual = residual_1 * 1e3
echo "code_minus_40mv = $&code_value"
echo "clocks_minus_40mv = $&clocks"
echo "residual_minus_40mv_mv = $&residual"
echo "code_held_minus_40mv = $&held"
let code_neg = code_value

let clocks = floor((done_time_2 - 1n) / 2n) - floor((en_time_2 - 1n) / 2n)
let code_value = floor(code_end_2 + 0.5)
let held = floor(code_hold_2 + 0.5)
let residual = residual_2 * 1e3
echo "code_plus_2mv = $&code_value"
echo "clocks_plus_2mv = $&clocks"
echo "residual_plus_2mv_mv = $&residual"
echo "code_held_plus_2mv = $&held"

* Check that positive and negative offsets end on opposite sides of 32
let opposite = ((code_pos - 32) * (code_neg - 32)) lt 0
echo "opposite_sides_of_32 = $&opposite"
.endc
.end
