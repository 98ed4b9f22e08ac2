Input match
.include $ROOT/spice/frontend.spice

* supply and 50 ohm source
vcc vdd 0 {vdd}
vrf src 0 dc 0 ac 1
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
xquad1 vdd vdd ep 0 npn13G2 Nx=1
xquad2 vdd vdd ep 0 npn13G2 Nx=1
xquad3 vdd vdd en 0 npn13G2 Nx=1
xquad4 vdd vdd en 0 npn13G2 Nx=1
itail tap 0 2m

.control
* sweep the band in 50 MHz steps
op
ac lin 181 57e9 66e9

* take S11 from the port voltage, EMF 1 V into 50 ohm
let s11 = db(2*v(rf_in)-1)
let s11_max_db = vecmax(s11)
echo "s11_max_db = $&s11_max_db"
.endc
.end
