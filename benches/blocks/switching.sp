switching core bring-up

.param lo_freq=60.9g rf_freq=61g if_freq=100meg rf_peak=1m
.csparam rf_freq={rf_freq} if_freq={if_freq} rf_peak={rf_peak}
* 0 dBm available into 100 ohm differential is 0.894 V peak of EMF
.param lo_emf=0.447
.param code=32

vcc vdd_src 0 {vdd}
vsupply vdd_src vdd 0
xbias bias1 bias2 bias_gm vtail_lo vtail_q vbp vdd 0 bias_gen

* drive the LO from 50 ohm a side
vlop lo_src_p 0 sin(0 {lo_emf} {lo_freq} 0 0 0)
vlon lo_src_n 0 sin(0 {lo_emf} {lo_freq} 0 0 180)
rlop lo_src_p lo_inp 50
rlon lo_src_n lo_inn 50
* each tail's current returns through its own ground probe, whatever the
* extraction names the device
xlo lo_inp lo_inn lo_outp lo_outn vtail_lo vdd lo_ground lo_buffer
vlo_ground lo_ground 0 0
xt4 lo_outp vdd lo_outn lop vdd lon xfmr_ct lp=400p ls=400p

* stand in for the Gm stage with RF current into the T3 primary
irf rf_p rf_n sin(0 {rf_peak} {rf_freq})
xt3 rf_p vdd rf_n ep_coil tap en_coil xfmr_ct lp=165p ls=390p
vsense_ep ep_coil ep 0
vsense_en en_coil en 0
xquad ep en tap lop lon bbp bbn vtail_q vdd quad_ground quad
vquad_ground quad_ground 0 0

* drive the code through kit buffers
vcode5 code5_src 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vcode4 code4_src 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vcode3 code3_src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode2 code2_src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode1 code1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode0 code0_src 0 {vdd * (code - 2 * floor(code / 2))}
xbuf5 code5 code5_src vdd 0 sg13g2_buf_1
xbuf4 code4 code4_src vdd 0 sg13g2_buf_1
xbuf3 code3 code3_src vdd 0 sg13g2_buf_1
xbuf2 code2 code2_src vdd 0 sg13g2_buf_1
xbuf1 code1 code1_src vdd 0 sg13g2_buf_1
xbuf0 code0 code0_src vdd 0 sg13g2_buf_1
xdac code5 code4 code3 code2 code1 code0 bbp bbn vbp vdd 0 offset_dac

* load the baseband
rload bbp bbn 2k
cload bbp bbn 100f

.options method=gear reltol=1e-4

.control
* read the operating point with the LO and RF sources at zero
op
let q5_ic_ma = 1000 * @q.xquad.xq5.qnpn13g2[ic]
let q6_ic_ma = 1000 * @q.xquad.xq6.qnpn13g2[ic]
let q7_ic_ma = 1000 * @q.xquad.xq7.qnpn13g2[ic]
let q8_ic_ma = 1000 * @q.xquad.xq8.qnpn13g2[ic]
let q9_ic_ma = 1000 * @q.xlo.xq9.qnpn13g2[ic]
let q10_ic_ma = 1000 * @q.xlo.xq10.qnpn13g2[ic]
let q5_vce = v(bbp) - v(ep)
let q6_vce = v(bbn) - v(ep)
let q7_vce = v(bbp) - v(en)
let q8_vce = v(bbn) - v(en)
let q9_vce = v(lo_outn) - v(xlo.emit)
let q10_vce = v(lo_outp) - v(xlo.emit)
let q5_vbc = v(lop) - v(bbp)
let q6_vbc = v(lon) - v(bbn)
let q7_vbc = v(lon) - v(bbp)
let q8_vbc = v(lop) - v(bbn)
let q9_vbc = v(xlo.basep) - v(lo_outn)
let q10_vbc = v(xlo.basen) - v(lo_outp)
let quad_tail_drain_v = v(tap)
let lo_tail_drain_v = v(xlo.emit)
let quad_tail_ma = 1000 * i(vquad_ground)
let lo_tail_ma = 1000 * i(vlo_ground)
let drop_bbp_v = v(vdd) - v(bbp)
let drop_bbn_v = v(vdd) - v(bbn)
let idle_supply_ma = 1000 * i(vsupply)
print q5_ic_ma q6_ic_ma q7_ic_ma q8_ic_ma q9_ic_ma q10_ic_ma
print q5_vce q6_vce q7_vce q8_vce q9_vce q10_vce
print q5_vbc q6_vbc q7_vbc q8_vbc q9_vbc q10_vbc
print quad_tail_drain_v lo_tail_drain_v quad_tail_ma lo_tail_ma
print drop_bbp_v drop_bbn_v idle_supply_ma

* convert for one IF period after 2 ns of settling
save v(lop) v(lon) v(bbp) v(bbn) v(ep) v(en) v(tap) v(lo_outp) v(lo_outn) v(xlo.emit)
+ v(xlo.basep) v(xlo.basen) i(vsense_ep) i(vsense_en) i(vsupply)
tran 0.4p 12n 0 0.4p

* measure the LO at the quad bases
meas tran lop_max max v(lop) from=10n to=12n
meas tran lop_min min v(lop) from=10n to=12n
meas tran lon_max max v(lon) from=10n to=12n
meas tran lon_min min v(lon) from=10n to=12n
let lo_peak_lop_v = (lop_max - lop_min) / 2
let lo_peak_lon_v = (lon_max - lon_min) / 2
print lo_peak_lop_v lo_peak_lon_v

* find the largest forward base-collector voltage under LO and RF
let vbc_q5 = v(lop) - v(bbp)
let vbc_q6 = v(lon) - v(bbn)
let vbc_q9 = v(xlo.basep) - v(lo_outn)
let vbc_q10 = v(xlo.basen) - v(lo_outp)
meas tran quad_vbc_max_a max vbc_q5 from=2n to=12n
meas tran quad_vbc_max_b max vbc_q6 from=2n to=12n
meas tran lo_vbc_max_a max vbc_q9 from=2n to=12n
meas tran lo_vbc_max_b max vbc_q10 from=2n to=12n
meas tran quad_tail_drain_avg avg v(tap) from=2n to=12n
meas tran lo_tail_drain_avg avg v(xlo.emit) from=2n to=12n

* take the IF amplitude and the emitter RF current by quadrature
let out_diff = v(bbp) - v(bbn)
let if_cos = out_diff * cos(2 * pi * if_freq * time)
let if_sin = out_diff * sin(2 * pi * if_freq * time)
meas tran if_cos_int integ if_cos from=2n to=12n
meas tran if_sin_int integ if_sin from=2n to=12n
let if_peak_mv = 1000 * 2 * sqrt(if_cos_int^2 + if_sin_int^2) / 10e-9
let emitter_current = (i(vsense_ep) - i(vsense_en)) / 2
let rf_cos = emitter_current * cos(2 * pi * rf_freq * time)
let rf_sin = emitter_current * sin(2 * pi * rf_freq * time)
meas tran rf_cos_int integ rf_cos from=2n to=12n
meas tran rf_sin_int integ rf_sin from=2n to=12n
let emitter_rf_ma = 1000 * 2 * sqrt(rf_cos_int^2 + rf_sin_int^2) / 10e-9
let gain_source_ohm = if_peak_mv / 1000 / rf_peak
let gain_source_dbohm = 20 * log10(gain_source_ohm)
let gain_emitter_ohm = if_peak_mv / emitter_rf_ma
let gain_emitter_dbohm = 20 * log10(gain_emitter_ohm)
print if_peak_mv emitter_rf_ma
print gain_source_ohm gain_source_dbohm gain_emitter_ohm gain_emitter_dbohm

* average the supply current
meas tran supply_avg avg i(vsupply) from=2n to=12n
let supply_ma = 1000 * supply_avg
print supply_ma
.endc

.end
