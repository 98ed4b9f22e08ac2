Collector-emitter stress of every HBT at full LO and -30 dBm RF

* -30 dBm tone from the start
.param tone_emf=20m tone_start=0
.include sources.inc
.include hold.inc

.control
set appendwrite
foreach code 0 32 63
  alterparam code=$code
  reset
  tran 0.4p 2n 0 0.4p

  * front end
  let vce_lna_q1 = v(xrx.xfe.c1) - v(xrx.xfe.e1)
  let vce_lna_q2 = v(xrx.xfe.c2) - v(xrx.xfe.e2)
  let vce_gm_q3 = v(xrx.xfe.outp) - v(xrx.xfe.gep)
  let vce_gm_q4 = v(xrx.xfe.outn) - v(xrx.xfe.gen)

  * quad and LO buffer
  let vce_quad_q5 = v(bb_p) - v(xrx.ep)
  let vce_quad_q6 = v(bb_n) - v(xrx.ep)
  let vce_quad_q7 = v(bb_p) - v(xrx.en)
  let vce_quad_q8 = v(bb_n) - v(xrx.en)
  let vce_lo_q9 = v(xrx.lo_outn) - v(xrx.xcore.xlo.emit)
  let vce_lo_q10 = v(xrx.lo_outp) - v(xrx.xcore.xlo.emit)

  * bias generator
  let vce_bias_q1 = v(xrx.xbias.ptat_base)
  let vce_bias_q2_q9 = v(xrx.xbias.ptat_gate) - v(xrx.xbias.ptat_emit)
  let vce_bias_q10_q11 = v(xrx.xbias.vbe_coll)
  let vce_bias_q12 = v(xrx.xbias.vbe_gate)
  let vce_bias_q13 = v(xrx.bias1)
  let vce_bias_q14 = v(xrx.bias2)
  let vce_bias_q15 = v(xrx.bias_gm)

  * quad base-collector forward bias
  let vbc_quad_q5 = v(xrx.lop) - v(bb_p)
  let vbc_quad_q6 = v(xrx.lon) - v(bb_n)
  let vbc_quad_q7 = v(xrx.lon) - v(bb_p)
  let vbc_quad_q8 = v(xrx.lop) - v(bb_n)

  write stress.raw vce_lna_q1 vce_lna_q2 vce_gm_q3 vce_gm_q4 vce_quad_q5 vce_quad_q6 vce_quad_q7 vce_quad_q8 vce_lo_q9 vce_lo_q10 vce_bias_q1 vce_bias_q2_q9 vce_bias_q10_q11 vce_bias_q12 vce_bias_q13 vce_bias_q14 vce_bias_q15 vbc_quad_q5 vbc_quad_q6 vbc_quad_q7 vbc_quad_q8
end
.endc
