* Channel bench: calibration SAR through d_cosim

* Release reset at 1 ns and raise cal_en at 4 ns, as soon as the LO and its
* self-mixing offset have settled for the 2 ns reading before calibration.
* The bias is settled from the operating point. Lower cal_en one clock after
* cal_done (43 ns).
vrst rst_n 0 pwl(0 0 1n 0 1.05n {vdd})
ven cal_en 0 pwl(0 0 4n 0 4.05n {vdd} 44n {vdd} 44.05n 0)

* SAR and its bridges, all at 10 ps: the 1 ns default would eat half a clock.
* The SAR takes the buffered clock from rx, the same edge that the comparator sees.
abridge [clk_buf rst_n cal_en comp] [dclk drst den dcomp] to_logic
asar [dclk drst den dcomp] [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dswap ddone] sar
aout [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dswap ddone] [code5 code4 code3 code2 code1 code0 swap cal_done] to_analog
.model sar d_cosim simulation="$ROOT/build/cosim/cal_sar.so" delay=10p
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
rdone cal_done 0 1meg

* Load clk_buf and comp with the 3 fF of a kit buffer's input, which stands
* for the SAR's clock tree and comp flop. A capacitor in place of the buffer
* saves eight transistors in the long transients.
xsarclk clk_buf 0 cparasitic C=3f
xsarcomp comp 0 cparasitic C=3f
