Front end into the quad emitters, for the model fit

.param rf_emf=0 rf_freq=61g

.include $ROOT/spice/frontend.spice

* supply and the channel's own bias generator
vsupply vdd 0 {vdd}
xbias bias1 bias2 bias_gm vtail_lo vtail_q vbp vdd 0 bias_gen

* RF from 50 ohm
vrf rf_emf 0 dc 0 ac 1 sin(0 {rf_emf} {rf_freq})
rrf rf_emf rf_in 50
xfe rf_in ep_coil en_coil tap bias1 bias2 bias_gm vdd 0 frontend

* quad at balanced LO bias, both bases at vdd, with the bench load
vsense_ep ep_coil ep 0
vsense_en en_coil en 0
xquad ep en tap vdd vdd bbp bbn vtail_q vdd 0 quad
rload bbp bbn 2k
cload bbp bbn 100f

* start the bias loops near their working point (benches/sources.inc)
.nodeset v(xbias.ptat_gate)={vdd - 0.47} v(xbias.vbe_gate)={vdd - 0.48}
.nodeset v(xbias.ptat_base)=0.8 v(xbias.ptat_emit)=0.056
.nodeset v(xbias.vbe_res)=0.77 v(xbias.vbe_coll)=0.8
.options gminfactor=3 klu chgtol=1e-13 vntol=1e-5 abstol=1e-10

.control
set appendwrite

* read the input and the emitter current at 61 GHz
ac lin 1 61g 61g
let input_v = v(rf_in)
let source_v = v(rf_emf)
let emitter_i = (i(vsense_ep) - i(vsense_en)) / 2
settype notype input_v source_v emitter_i
write frontend_ac.raw input_v source_v emitter_i
destroy all

* Convert one level a run, EMF/2 at -50 dBm, well inside the linear region of
* any front end, then every 5 dB from -40 to -15 dBm, so that levels lie within
* 5 dB on either side of a 1 dB point anywhere from -40 to -15 dBm.
save v(rf_emf) i(vsense_ep) i(vsense_en)
foreach level 2.000m 6.325m 11.25m 20.00m 35.57m 63.25m 112.5m
  alterparam rf_emf = $level
  reset
  tran 0.45p 1n 0 0.45p
  write frontend.raw v(rf_emf) i(vsense_ep) i(vsense_en)
  destroy all
end
.endc
.end
