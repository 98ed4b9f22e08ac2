Channel output offset against DAC code, LO off

* no tone; the LO sources are 0 V at the operating point
.param tone_emf=0 tone_start=0
.include ../sources.inc
.include ../hold.inc

* Where gmin and source stepping fail, take the operating point from a
* transient with the supplies ramped over 200 ns, as the latch bench does
* (design notes, operating point of the extracted channel). A reset clears it.
.control
* read bb_p - bb_n at every code
let code = 0
while code < 64
  alterparam code=$&code
  reset
  optran 0 1 1 1n 1u 200n
  op
  let offset_mv = 1000 * (v(bb_p) - v(bb_n))
  echo "offset_code{$&code}_mv = $&offset_mv"
  let code = code + 1
end
.endc
