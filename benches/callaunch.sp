Calibration alone, with the routed SAR's launch delay on its outputs

* As benches/cal.sp, but the SAR's code, swap and cal_done leave a further
* {launch} after the clock. benches/sar.inc gives the SAR 30 ps from clk_buf
* to its outputs, while the routed SAR takes its clock tree, port flop and
* output buffer (sarlaunch bench: 0.79 ns at ss_1v08_m20, 0.49 ns at
* tt_1v20_27, 0.35 ns at ff_1v32_85). launch is that less the 30 ps, rounded
* up to 0.8 ns at ss_1v08_m20 (make cal-launch). Outside CI.

* no tone
.param tone_emf=0 tone_start=48n
.param launch=0.8n
.include sources.inc

* SAR and its bridges as in benches/sar.inc, with a digital buffer of the
* launch delay between the SAR's outputs and their bridge
vrst rst_n 0 pwl(0 0 1n 0 1.05n {vdd})
ven cal_en 0 pwl(0 0 4n 0 4.05n {vdd} 44n {vdd} 44.05n 0)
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
xsarclk clk_buf 0 cparasitic C=3f
xsarcomp comp 0 cparasitic C=3f

* sparse solver and charge and voltage tolerances for the long transient
.options klu chgtol=1e-13 vntol=1e-5 abstol=1e-10

.control
save v(vdd) v(clk) v(cal_en) v(cal_done) v(swap) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(bb_p) v(bb_n)
* the same step and tolerances as benches/cal.sp, 2 ns longer for the later cal_done
set xtrtol=3
tran 0.45p 50n 0 0.45p
write cal.raw
.endc
