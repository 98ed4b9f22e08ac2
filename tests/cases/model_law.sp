Compression law of the compiled channel model, read as a DC transfer

* RF held at a DC level, the LO held high so that the model mixes with +1
vsupply vdd 0 1.2
vrf rf 0 0
vlop lo_p 0 1.2
vlon lo_n 0 0

* code 32 and swap low
vcode5 code5 0 1.2
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vswap swap 0 0

* outputs held at vdd and read by their currents
vbp bb_p vdd 0
vbn bb_n vdd 0

nrx rf lo_p lo_n bb_p bb_n code5 code4 code3 code2 code1 code0 swap comp vdd 0 channel
.model channel vband_rx p1db_dbm={p1db} compression_leak={leak} input_ohm=50 offset_mv=0

.options reltol=1e-7 abstol=1e-15 vntol=1e-12

.control
pre_osdi vband_rx.osdi
dc vrf -0.1 0.1 0.5m
let out = i(vbn) - i(vbp)
wrdata law.txt out
.endc
.end
