Whole channel: calibration, then conversion of a 61 GHz tone

* -50 dBm tone from 38 ns
.param tone_emf=2m tone_start=38n
.include sources.inc
.include sar.inc

.control
save v(vdd) i(vsupply) v(xrx.lop) v(xrx.lon) v(rf_emf) v(clk) v(rst_n) v(cal_en) v(cal_done) v(swap) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(bb_p) v(bb_n) v(comp)
* Keep the analog truncation tolerance at 3: ngspice drops it to 1 when XSPICE
* devices are present, which costs 1.6 times the CPU, and 5 or more stalls the
* LO buffer at a code edge.
set xtrtol=3
tran 0.4p 60n 0 0.4p
* a plain copy keeps its voltage type, so the raw file names it v(lo_base_p)
let lo_base_p = v(xrx.lop)
let lo_base_n = v(xrx.lon)
write rx.raw v(vdd) i(vsupply) v(rf_emf) v(clk) v(rst_n) v(cal_en) v(cal_done) v(swap) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(bb_p) v(bb_n) v(comp) lo_base_p lo_base_n

* final code and cal_done, in the log
meas tran code5_end find v(code5) at=59.5n
meas tran code4_end find v(code4) at=59.5n
meas tran code3_end find v(code3) at=59.5n
meas tran code2_end find v(code2) at=59.5n
meas tran code1_end find v(code1) at=59.5n
meas tran code0_end find v(code0) at=59.5n
meas tran cal_done_end find v(cal_done) at=59.5n
.endc
