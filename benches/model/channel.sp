Whole channel at code 32, converting a 61 GHz tone, for the model comparison

* -50 dBm tone from the start, the code held at 32 with no calibration
.param tone_emf=2m tone_start=0
.include ../sources.inc
.include ../hold.inc

* A 0.8 ps step with ngspice's own truncation tolerance moved the rx gain by
* 0.02 dB against 0.4 ps (design notes, transient step), at half the CPU.
.options klu chgtol=1e-13 vntol=1e-5 abstol=1e-10
.csparam clock_high={vdd}

.control
* Hold the clock high, with the comparator in reset, because the code is held.
* Breakpoints on the grid of the 0.8 ps step (clock edges at odd nanoseconds,
* a stop at 12 ns) stopped the run with "timestep too small", so the clock has
* no edge and the run stops at 12.01 ns.
alter @vclk[pulse] = [ $&clock_high $&clock_high 0 50p 50p 1u 2u ]
save v(vdd) v(rf_emf) v(bb_p) v(bb_n) v(clk)
tran 0.8p 12.01n 0 0.8p
write channel.raw v(vdd) v(rf_emf) v(bb_p) v(bb_n)
.endc
.end
