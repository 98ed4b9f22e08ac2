DAC step from code 31 to 32 and back, read at the comparator's sampling edge

* no tone; the LO and the leak are switched off below, so the quad sits at balanced bias
.param tone_emf=0 tone_start=0
.include sources.inc

* code word, stepped 20 to 40 ps after the rising clock edges at 3 ns and 7 ns as the SAR's outputs are
.param code_from=31 code_to=32 step_up=3.025n step_down=7.025n
.func bit(word, index) {floor(word / pow(2, index)) - 2 * floor(word / pow(2, index + 1))}
.func level(index) {vdd * bit(code_from, index)}
.func stepped(index) {vdd * bit(code_to, index)}
vcode5 code5_drive 0 pwl(0 {level(5)} {step_up + 20p} {level(5)} {step_up + 40p} {stepped(5)} {step_down + 20p} {stepped(5)} {step_down + 40p} {level(5)})
vcode4 code4_drive 0 pwl(0 {level(4)} {step_up + 20p} {level(4)} {step_up + 40p} {stepped(4)} {step_down + 20p} {stepped(4)} {step_down + 40p} {level(4)})
vcode3 code3_drive 0 pwl(0 {level(3)} {step_up + 20p} {level(3)} {step_up + 40p} {stepped(3)} {step_down + 20p} {stepped(3)} {step_down + 40p} {level(3)})
vcode2 code2_drive 0 pwl(0 {level(2)} {step_up + 20p} {level(2)} {step_up + 40p} {stepped(2)} {step_down + 20p} {stepped(2)} {step_down + 40p} {level(2)})
vcode1 code1_drive 0 pwl(0 {level(1)} {step_up + 20p} {level(1)} {step_up + 40p} {stepped(1)} {step_down + 20p} {stepped(1)} {step_down + 40p} {level(1)})
vcode0 code0_drive 0 pwl(0 {level(0)} {step_up + 20p} {level(0)} {step_up + 40p} {stepped(0)} {step_down + 20p} {stepped(0)} {step_down + 40p} {level(0)})
rcode5 code5_drive code5 50
rcode4 code4_drive code4 50
rcode3 code3_drive code3 50
rcode2 code2_drive code2 50
rcode1 code1_drive code1 50
rcode0 code0_drive code0 50
vswap swap 0 0

* the operating point at code 63 fails at ff_1v32_85 with the default reltol
.options method=gear reltol=1e-4

.control
alterparam lo_emf=0
alterparam leak_emf=0
set appendwrite

* settled levels: both ends of the range for the step size, and both codes of the step
foreach code 0 63 31 32
  alterparam code_from=$code
  reset
  op
  write dacstep_op.raw v(vdd) v(bb_p) v(bb_n) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
end

* step and return
alterparam code_from=31
reset
save v(vdd) v(bb_p) v(bb_n) v(clk) v(clk_buf) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 0.5p 9n 0 2p
write dacstep.raw v(vdd) v(bb_p) v(bb_n) v(clk) v(clk_buf) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
