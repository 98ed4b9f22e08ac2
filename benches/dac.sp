Offset DAC span with the channel's loads

* no tone; the LO sources are 0 V at the operating point
.param tone_emf=0 tone_start=0
.include sources.inc
.include hold.inc

.control
* read the output at both ends of the code range
alterparam code=0
reset
op
let out_low = v(bb_p) - v(bb_n)
set low = $&out_low
alterparam code=63
reset
op
let span_mv = 1000 * (v(bb_p) - v(bb_n) - $low) / 2
echo "span_mv = $&span_mv"
.endc
