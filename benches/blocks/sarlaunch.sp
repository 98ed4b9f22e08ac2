Launch of a code bit by the routed SAR: clock tree, port flop and output buffer

* The path and its loads are those of code[2] in the routed cal_sar before
* its search waited after every step (make flow, build/flow: clkbuf_0_clk
* and clkbuf_3_4__f_clk, the port flop out/code_held[2], output7), with the
* net capacitances that the flow's extraction gave (6_final.spef, read at
* the typical Liberty corner). OpenSTA puts every output of the current
* route earlier than that path at the typical and fast Liberty corners
* (latest 0.55 and 0.37 ns against 0.57 and 0.38 ns), so the launch that
* this bench gives is a little late.

vsup vdd 0 {vdd}

* Clock at 500 MHz, rising at odd ns with 50 ps edges, 100 ohm into the kit
* buffer that rx uses, whose output clk_buf clocks the comparator and the SAR
vclk clk_src 0 pulse(0 {vdd} 0.975n 50p 50p 0.95n 2n)
rclk clk_src clk_drv 100
xbufclk clk_buf clk_drv vdd 0 sg13g2_buf_4

* D toggles every second clock, so the code rises after the edge at 3 ns and falls after the one at 5 ns
vd d 0 pulse(0 {vdd} 1.5n 50p 50p 1.95n 4n)

* Net capacitances less the input of the one device that the deck places on
* each: the clk port (18.5 fF with the root buffer's input), the root buffer's
* output (55 fF with eight leaf buffers) and the leaf buffer's output (31 fF
* with seven flops)
cclk clk_buf 0 15f
xroot clk_root clk_buf vdd 0 sg13g2_buf_4
croot clk_root 0 52f
xleaf clk_leaf clk_root vdd 0 sg13g2_buf_4
cleaf clk_leaf 0 28f

* port flop and output buffer: Q carries 15 fF with the output buffer's
* 9 fF input, the port 10 fF of wire and the flow's 5 fF load
xflop q clk_leaf d vdd vdd 0 sg13g2_dfrbpq_2
cq q 0 6f
xout code q vdd 0 sg13g2_buf_8
ccode code 0 10f

* the code line's load in rx: the kit buffer ahead of the DAC
xload code_dac code vdd 0 sg13g2_buf_1
cdac code_dac 0 5f

.control
tran 1p 7n
* from clk_buf at half supply to the code at half supply, both edges
let half = 0.5 * v(vdd)[0]
meas tran launch_rise trig v(clk_buf) val=$&half td=2.5n rise=1 targ v(code) val=$&half td=2.5n rise=1
meas tran launch_fall trig v(clk_buf) val=$&half td=4.5n rise=1 targ v(code) val=$&half td=4.5n fall=1
let launch_rise_ns = 1e9 * launch_rise
let launch_fall_ns = 1e9 * launch_fall
echo "launch_rise_ns = $&launch_rise_ns"
echo "launch_fall_ns = $&launch_fall_ns"
.endc
.end
