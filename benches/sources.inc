* Channel bench: supply, sources and load around rx

.include $ROOT/spice/rx.spice

* levels of the sources, as EMF peaks from 50 ohm
* LO 0 dBm differential: 0.447 V a side. Leak -40 dBm: 6.32 mV.
.param lo_emf=0.4472 leak_emf=6.325m

* LO frequency, with the tone 100 MHz above it
.param lo_hz=60.9g if_hz=100meg

* supply
vsupply vdd 0 {vdd}

* RF from 50 ohm: the tone (set by the deck) and the LO leak in phase with lo_p
vtone rf_emf leak_emf dc 0 ac 1 sin(0 {tone_emf} {lo_hz + if_hz} {tone_start})
vleak leak_emf 0 sin(0 {leak_emf} {lo_hz})
rrf rf_emf rf_in 50

* LO from 50 ohm a side
vlop lop_emf 0 sin(0 {lo_emf} {lo_hz} 0 0 0)
vlon lon_emf 0 sin(0 {lo_emf} {lo_hz} 0 0 180)
rlop lop_emf lo_p 50
rlon lon_emf lo_n 50

* baseband load
rbb bb_p bb_load 2k
vbb bb_load bb_n dc 0
cbb bb_p bb_n 100f

* 500 MHz clock from 50 ohm, rising edges at odd nanoseconds. It starts
* high, so that the operating point finds the comparator in reset and not
* balanced on its latch.
vclk clk_emf 0 pulse({vdd} 0 0 50p 50p 0.95n 2n)
rclk clk_emf clk 50
cclk clk 0 5f

* Operating point: the bias generator's two loops also hold at zero current,
* and Newton's first step from all nodes at 0 V leaves NaN in the HBT thermal
* nodes; from there the ops of the extracted channel failed at some corners
* (design notes, operating point of the extracted channel). Start the loops
* near their working point, about a PMOS Vsg below vdd and an HBT Vbe above
* ground, and take smaller gmin steps.
.nodeset v(xrx.xbias.ptat_gate)={vdd - 0.47} v(xrx.xbias.vbe_gate)={vdd - 0.48}
.nodeset v(xrx.xbias.ptat_base)=0.8 v(xrx.xbias.ptat_emit)=0.056
.nodeset v(xrx.xbias.vbe_res)=0.77 v(xrx.xbias.vbe_coll)=0.8
.options gminfactor=3

* channel
xrx rf_in lo_p lo_n bb_p bb_n clk clk_buf code5 code4 code3 code2 code1 code0 swap comp vdd 0 rx
