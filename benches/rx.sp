Whole channel: calibration, then conversion of a 61 GHz tone

* -50 dBm tone from 50 ns
.param tone_emf=2m tone_start=50n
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
save v(vdd) i(vsupply) v(xrx.lop) v(xrx.lon) v(rf_emf) v(clk) v(cal_en) v(cal_done) v(swap) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(bb_p) v(bb_n)
* Keep the analog truncation tolerance at 3 rather than the 1 that ngspice sets
* for XSPICE devices. With it, steps of 0.45 ps and the looser charge and
* voltage tolerances above, the figures stay within 0.04 dB and 0.03 mV of the
* 0.4 ps runs at 1.6 times less CPU (design notes, transient step).
set xtrtol=3
tran 0.45p 72n 0 0.45p
* a plain copy keeps its voltage type, so the raw file names it v(lo_base_p)
let lo_base_p = v(xrx.lop)
let lo_base_n = v(xrx.lon)
write rx.raw v(vdd) i(vsupply) v(rf_emf) v(clk) v(cal_en) v(cal_done) v(swap) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(bb_p) v(bb_n) lo_base_p lo_base_n

* final code and cal_done, in the log
meas tran code5_end find v(code5) at=69.5n
meas tran code4_end find v(code4) at=69.5n
meas tran code3_end find v(code3) at=69.5n
meas tran code2_end find v(code2) at=69.5n
meas tran code1_end find v(code1) at=69.5n
meas tran code0_end find v(code0) at=69.5n
meas tran cal_done_end find v(cal_done) at=69.5n
.endc
