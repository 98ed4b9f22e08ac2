Calibration alone, one mismatch sample

* no tone
.param tone_emf=0 tone_start=48n
.include sources.inc
.include sar.inc

* Release reset at 1 ns and raise cal_en at 4 ns, as soon as the LO and its
* self-mixing offset have settled for the 2 ns reading before calibration.
* The bias is settled from the operating point. Lower cal_en at 46 ns, after
* cal_done (43.8 ns at ss_1v08_m20) and between the clock's rising edges,
* which fall on odd nanoseconds.
vrst rst_n 0 pwl(0 0 1n 0 1.05n {vdd})
ven cal_en 0 pwl(0 0 4n 0 4.05n {vdd} 46n {vdd} 46.05n 0)

* sparse solver and charge and voltage tolerances for the long transient
.options klu chgtol=1e-13 vntol=1e-5 abstol=1e-10

.control
save v(vdd) v(clk) v(cal_en) v(cal_done) v(swap) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(bb_p) v(bb_n)
* Keep the analog truncation tolerance at 3 rather than the 1 that ngspice sets
* for XSPICE devices. With it, steps of 0.45 ps and the looser charge and
* voltage tolerances above, the figures stay within 0.04 dB and 0.03 mV of the
* 0.4 ps runs at 1.6 times less CPU (design notes, transient step).
set xtrtol=3
tran 0.45p 50n 0 0.45p
write cal.raw
.endc
