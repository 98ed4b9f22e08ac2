Bias generator loop gain at its gate lines

* no tone, and the LO sources are 0 V at the operating point
.param tone_emf=0 tone_start=0
.include sources.inc
.include hold.inc

.options method=gear reltol=1e-4

.control
set appendwrite

* read both loops at their operating point
op
let vdd_v = v(vdd)
let ptat_gate_v = v(xrx.xbias.ptat_gate)
let ptat_emit_v = v(xrx.xbias.ptat_emit)
let ptat_sense_v = v(xrx.xbias.ptat_sense)
let vbe_gate_v = v(xrx.xbias.vbe_gate)
let vbe_res_v = v(xrx.xbias.vbe_res)
let vbe_sense_v = v(xrx.xbias.vbe_sense)
settype notype vdd_v ptat_gate_v ptat_emit_v ptat_sense_v vbe_gate_v vbe_res_v vbe_sense_v
write stability_op.raw vdd_v ptat_gate_v ptat_emit_v ptat_sense_v vbe_gate_v vbe_res_v vbe_sense_v
destroy all

* silence the RF source, whose AC level is 1 in sources.inc
alter @vtone[acmag]=0

* PTAT loop, voltage injection
alter @v.xrx.xbias.vbreak_ptat[acmag]=1
ac dec 20 1k 100g
let ptat_gate_v = v(xrx.xbias.ptat_gate)
settype notype ptat_gate_v
write stability.raw ptat_gate_v
destroy all

* PTAT loop, current injection
alter @v.xrx.xbias.vbreak_ptat[acmag]=0
alter @i.xrx.xbias.ibreak_ptat[acmag]=1
ac dec 20 1k 100g
let ptat_break_i = i(v.xrx.xbias.vbreak_ptat)
settype notype ptat_break_i
write stability.raw ptat_break_i
destroy all

* Vbe/R loop, voltage injection
alter @i.xrx.xbias.ibreak_ptat[acmag]=0
alter @v.xrx.xbias.vbreak_vbe[acmag]=1
ac dec 20 1k 100g
let vbe_gate_v = v(xrx.xbias.vbe_gate)
settype notype vbe_gate_v
write stability.raw vbe_gate_v
destroy all

* Vbe/R loop, current injection
alter @v.xrx.xbias.vbreak_vbe[acmag]=0
alter @i.xrx.xbias.ibreak_vbe[acmag]=1
ac dec 20 1k 100g
let vbe_break_i = i(v.xrx.xbias.vbreak_vbe)
settype notype vbe_break_i
write stability.raw vbe_break_i
.endc

.end
