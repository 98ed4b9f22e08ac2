DAC transfer of the channel at codes 0, 32 and 63, for the model fit

* no tone; the LO sources are 0 V at the operating point
.param tone_emf=0 tone_start=0
.include ../sources.inc
.include ../hold.inc

.control
set appendwrite
foreach word 0 32 63
  alterparam code = $word
  reset
  op
  write dac.raw v(vdd) v(bb_p) v(bb_n) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
  destroy all
end
.endc
.end
