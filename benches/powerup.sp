Power-up: supply ramp, bias start-up, then calibration 500 ns later

.include $ROOT/spice/rx.spice

* levels of the sources, as EMF peaks from 50 ohm
.param lo_emf=0.4472 leak_emf=6.325m

* Turn the LO and its leak on 20 ns before cal_en, rather than at the ramp.
* With them on from 0 V the 650 ns transient would cost about a CPU hour a
* corner at the LO's time step, and the LO sets only the offset to be nulled,
* which settles within a few nanoseconds.
.param lo_on=580n

* supply ramp from 0 V in 100 ns
vsupply vdd 0 pwl(0 0 100n {vdd})

* LO leak in phase with lo_p, no tone
vleak leak_emf 0 sin(0 {leak_emf} 60.9g {lo_on})
rrf leak_emf rf_in 50

* LO from 50 ohm a side
vlop lop_emf 0 sin(0 {lo_emf} 60.9g {lo_on} 0 0)
vlon lon_emf 0 sin(0 {lo_emf} 60.9g {lo_on} 0 180)
rlop lop_emf lo_p 50
rlon lon_emf lo_n 50

* baseband load
rbb bb_p bb_load 2k
vbb bb_load bb_n dc 0
cbb bb_p bb_n 100f

* 500 MHz clock from 50 ohm, rising edges at odd nanoseconds
vclk clk_emf 0 pulse({vdd} 0 0 50p 50p 0.95n 2n)
rclk clk_emf clk 50
cclk clk 0 5f

* channel
xrx rf_in lo_p lo_n bb_p bb_n clk clk_buf code5 code4 code3 code2 code1 code0 swap comp vdd 0 rx

* Release reset once the supply is up and raise cal_en 500 ns after the end
* of the ramp, as the interface asks. Lower it after cal_done, between the
* clock's rising edges, which fall on odd nanoseconds.
vrst rst_n 0 pwl(0 0 150n 0 150.05n {vdd})
ven cal_en 0 pwl(0 0 600n 0 600.05n {vdd} 642n {vdd} 642.05n 0)

.include sar.inc

* sparse solver and charge and voltage tolerances for the long transient
.options klu chgtol=1e-13 vntol=1e-5 abstol=1e-10

.control
save v(vdd) i(vsupply) v(clk) v(rst_n) v(cal_en) v(cal_done) v(swap) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(bb_p) v(bb_n)
set xtrtol=3

* Start from 0 V everywhere, with the supply. The step limit of 5 ps lets the
* ramp and the wait run at the clock's pace, and the truncation error of the
* LO holds the step near 0.5 ps once the LO is on (design notes, transient step).
tran 5p 648n 0 5p uic
write powerup.raw
.endc
