Calibration across one period of the code grid, with the routed SAR's launch

* no tone, and the LO and its leak switched off in the control block
.param tone_emf=0 tone_start=0
.include sources.inc

* Offset at code 32 from a differential current into the baseband. It ramps
* in after the operating point, which fails at some currents at tt_1v20_27.
.param offset_ua=0
ioffset bb_n bb_p pwl(0 0 1n {offset_ua * 1u})

.include sar.inc

* Release reset at 0.5 ns and raise cal_en at 5.5 ns, after the offset current
vrst rst_n 0 pwl(0 0 0.5n 0 0.55n {vdd})
ven cal_en 0 pwl(0 0 5.5n 0 5.55n {vdd})

.options klu chgtol=1e-13 vntol=1e-5 abstol=1e-10

.control
alterparam lo_emf=0
alterparam leak_emf=0
reset
save v(vdd) v(clk) v(clk_buf) v(comp) v(cal_en) v(cal_done) v(swap) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(bb_p) v(bb_n)
* With the LO off, steps of at most 10 ps give the same codes and residuals
* as 5 ps (within 0.001 mV at 16 offsets over the three corners) at 0.65
* of the CPU time.
tran 2p 52n 0 10p
write cal.raw
.endc
