Front end bring-up
.include $ROOT/spice/frontend.spice

.param amp=0

* supply and 50 ohm source
vcc vdd 0 {vdd}
vrf src 0 dc 0 ac 1 sin(0 {amp} 61e9)
rsource src rf_in 50

xdut rf_in ep en tap bias1 bias2 bias_gm vdd 0 frontend

* bias_gen stand-in: one diode-connected replica at 0.5 mA per bias line
ibias1 vdd bias1 0.5m
xrep1 bias1 bias1 0 0 npn13G2 Nx=1
ibias2 vdd bias2 0.5m
xrep2 bias2 bias2 0 0 npn13G2 Nx=1
ibiasg vdd bias_gm 0.5m
xrepg bias_gm bias_gm 0 0 npn13G2 Nx=1

* quad stand-in: two emitters on each side, 2 mA tail
vsensep ep ep_quad 0
vsensen en en_quad 0
xquad1 vdd vdd ep_quad 0 npn13G2 Nx=1
xquad2 vdd vdd ep_quad 0 npn13G2 Nx=1
xquad3 vdd vdd en_quad 0 npn13G2 Nx=1
xquad4 vdd vdd en_quad 0 npn13G2 Nx=1
itail tap 0 2m

.control
* read the operating point from the coil currents and node voltages
op
let q1_ic_ma = abs(i(l.xdut.xt1.lp))*1000
let q2_ic_ma = abs(i(l.xdut.xt2.lp1))*1000
let q3_ic_ma = abs(i(l.xdut.xt3.lp1))*1000
let q4_ic_ma = abs(i(l.xdut.xt3.lp2))*1000
let q1_vce_v = v(xdut.c1)-v(xdut.e1)
let q2_vce_v = v(xdut.c2)-v(xdut.e2)
let q3_vce_v = v(xdut.outp)-v(xdut.gep)
let q4_vce_v = v(xdut.outn)-v(xdut.gen)
let q1_vbc_v = v(xdut.b1)-v(xdut.c1)
let q2_vbc_v = v(xdut.b2)-v(xdut.c2)
let q3_vbc_v = v(xdut.inp)-v(xdut.outp)
let q4_vbc_v = v(xdut.inn)-v(xdut.outn)
echo "q1_ic_ma = $&q1_ic_ma"
echo "q2_ic_ma = $&q2_ic_ma"
echo "q3_ic_ma = $&q3_ic_ma"
echo "q4_ic_ma = $&q4_ic_ma"
echo "q1_vce_v = $&q1_vce_v"
echo "q2_vce_v = $&q2_vce_v"
echo "q3_vce_v = $&q3_vce_v"
echo "q4_vce_v = $&q4_vce_v"
echo "q1_vbc_v = $&q1_vbc_v"
echo "q2_vbc_v = $&q2_vbc_v"
echo "q3_vbc_v = $&q3_vbc_v"
echo "q4_vbc_v = $&q4_vbc_v"

* sweep the band in 50 MHz steps (index 80 is 61 GHz, 90 is 61.5 GHz, 180 is 66 GHz)
ac lin 181 57e9 66e9
let s11 = db(2*v(rf_in)-1)
let vgm = v(xdut.inp)-v(xdut.inn)
let igm = (i(vsensep)-i(vsensen))/2
let lna_gain_db = db(vgm[80]/0.5)
let gm_ms = mag(igm[80]/vgm[80])*1000
let s11_57_db = s11[0]
let s11_61p5_db = s11[90]
let s11_66_db = s11[180]
let s11_max_db = vecmax(s11)
echo "lna_gain_db = $&lna_gain_db"
echo "gm_ms = $&gm_ms"
echo "s11_57_db = $&s11_57_db"
echo "s11_61p5_db = $&s11_61p5_db"
echo "s11_66_db = $&s11_66_db"
echo "s11_max_db = $&s11_max_db"

* scale the source for 150 mV peak differential at the Gm bases
let emf_large = 0.15/mag(vgm[80])
let emf_small = emf_large/10
set emf_large = $&emf_large
set emf_small = $&emf_small

* take the noise at ep-en, less the quad stand-in's own noise
noise v(ep,en) vrf lin 1 61e9 61e9 1
let total = onoise_spectrum^2
let quad = onoise_q.xquad1.qnpn13g2^2+onoise_q.xquad2.qnpn13g2^2+onoise_q.xquad3.qnpn13g2^2+onoise_q.xquad4.qnpn13g2^2
let quad = quad+onoise_r.xquad1.rsub^2+onoise_r.xquad2.rsub^2+onoise_r.xquad3.rsub^2+onoise_r.xquad4.rsub^2
let source = onoise_rsource^2
let nf_db = 10*log10((total-quad)/source)
let nf_with_quad_db = 10*log10(total/source)
let r1_noise_pct = 100*onoise_n.xdut.xlna.xr1.nr1^2/source
echo "nf_db = $&nf_db"
echo "nf_with_quad_db = $&nf_with_quad_db"
echo "r1_noise_pct = $&r1_noise_pct"

* compare the Gm at 15 mV and at 150 mV, each as the fundamental of the
* ep-en current over that of the base voltage in the last 6 of 36 cycles
save v(xdut.inp) v(xdut.inn) i(vsensep) i(vsensen) v(xdut.c1) v(xdut.c2) v(xdut.outp)
alterparam amp = $emf_small
reset
tran 0.1p 590.164p 0 0.1p
linearize
let w = 2*pi*61e9
let last = time ge 491.803e-12
let fraction = mean(last)
let vd = v(xdut.inp)-v(xdut.inn)
let id = (i(vsensep)-i(vsensen))/2
let vamp = 2*sqrt((mean(vd*cos(w*time)*last)/fraction)^2+(mean(vd*sin(w*time)*last)/fraction)^2)
let iamp = 2*sqrt((mean(id*cos(w*time)*last)/fraction)^2+(mean(id*sin(w*time)*last)/fraction)^2)
let gm_small_ms = 1000*iamp/vamp
echo "gm_small_ms = $&gm_small_ms"
set gm_small = $&gm_small_ms

alterparam amp = $emf_large
reset
tran 0.1p 590.164p 0 0.1p
linearize
let w = 2*pi*61e9
let last = time ge 491.803e-12
let fraction = mean(last)
let vd = v(xdut.inp)-v(xdut.inn)
let id = (i(vsensep)-i(vsensen))/2
let vamp = 2*sqrt((mean(vd*cos(w*time)*last)/fraction)^2+(mean(vd*sin(w*time)*last)/fraction)^2)
let iamp = 2*sqrt((mean(id*cos(w*time)*last)/fraction)^2+(mean(id*sin(w*time)*last)/fraction)^2)
let gm_large_ms = 1000*iamp/vamp
let gm_base_mv = 1000*vamp
let gm_compression_db = db($gm_small/gm_large_ms)
let c1 = v(xdut.c1)
let c2 = v(xdut.c2)
let c3 = v(xdut.outp)
let c1_swing_mv = 1000*2*sqrt((mean(c1*cos(w*time)*last)/fraction)^2+(mean(c1*sin(w*time)*last)/fraction)^2)
let c2_swing_mv = 1000*2*sqrt((mean(c2*cos(w*time)*last)/fraction)^2+(mean(c2*sin(w*time)*last)/fraction)^2)
let c3_swing_mv = 1000*2*sqrt((mean(c3*cos(w*time)*last)/fraction)^2+(mean(c3*sin(w*time)*last)/fraction)^2)
echo "gm_base_mv = $&gm_base_mv"
echo "gm_large_ms = $&gm_large_ms"
echo "gm_compression_db = $&gm_compression_db"
echo "c1_swing_mv = $&c1_swing_mv"
echo "c2_swing_mv = $&c2_swing_mv"
echo "c3_swing_mv = $&c3_swing_mv"
.endc
.end
