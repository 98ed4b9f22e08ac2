Calibration alone, one mismatch sample

* no tone
.param tone_emf=0 tone_start=38n
.include sources.inc
.include sar.inc

.control
save v(vdd) i(vsupply) v(rf_emf) v(clk) v(rst_n) v(cal_en) v(cal_done) v(swap) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(bb_p) v(bb_n)
* Keep the analog truncation tolerance at 3: ngspice drops it to 1 when XSPICE
* devices are present, which costs 1.6 times the CPU, and 5 or more stalls the
* LO buffer at a code edge.
set xtrtol=3
tran 0.4p 38n 0 0.4p
write cal.raw
.endc
