* Channel bench: calibration SAR through d_cosim, with the routed SAR's launch

* Launch of the routed SAR at the corner, told apart by its supply, less the
* 30 ps of the bridges (sarlaunch bench: 0.79, 0.49 and 0.35 ns from clk_buf
* to the code port through the clock tree, port flop and output buffer)
.param launch={vdd < 1.14 ? 0.76n : (vdd < 1.26 ? 0.46n : 0.32n)}

* SAR and its bridges at 10 ps, because their 1 ns defaults would eat half a
* clock, with a digital buffer of the launch delay on every output. The SAR
* takes the buffered clock from rx, the same edge that the comparator sees.
abridge [clk_buf rst_n cal_en comp] [dclk drst den dcomp] to_logic
asar [dclk drst den dcomp] [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dswap ddone] sar
alaunch5 dcode5 lcode5 launch_delay
alaunch4 dcode4 lcode4 launch_delay
alaunch3 dcode3 lcode3 launch_delay
alaunch2 dcode2 lcode2 launch_delay
alaunch1 dcode1 lcode1 launch_delay
alaunch0 dcode0 lcode0 launch_delay
alaunchs dswap lswap launch_delay
alaunchd ddone ldone launch_delay
aout [lcode5 lcode4 lcode3 lcode2 lcode1 lcode0 lswap ldone] [code5 code4 code3 code2 code1 code0 swap cal_done] to_analog
.model sar d_cosim simulation="$ROOT/build/cosim/cal_sar.so" delay=10p
.model launch_delay d_buffer rise_delay={launch} fall_delay={launch}
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
rdone cal_done 0 1meg

* Load clk_buf and comp with the 3 fF of a kit buffer's input, which stands
* for the SAR's clock tree and comp flop. A capacitor in place of the buffer
* saves eight transistors in the long transients.
xsarclk clk_buf 0 cparasitic C=3f
xsarcomp comp 0 cparasitic C=3f
