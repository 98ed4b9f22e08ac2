Channel output offset against DAC code, LO off

* no tone; the LO sources are 0 V at the operating point
.param tone_emf=0 tone_start=0
.include ../sources.inc
.include ../hold.inc

.control
* read bb_p - bb_n at every code
let code = 0
while code < 64
  alterparam code=$&code
  reset
  op
  let offset_mv = 1000 * (v(bb_p) - v(bb_n))
  echo "offset_code{$&code}_mv = $&offset_mv"
  let code = code + 1
end
.endc
