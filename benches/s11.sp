Input match of the channel from 57 to 66 GHz

* no tone in the transient sense: the RF source carries AC 1 V
.param tone_emf=0 tone_start=0
.include sources.inc
.include hold.inc

.control
* sweep the band in 50 MHz steps
ac lin 181 57e9 66e9

* take S11 from the port voltage, EMF 1 V into 50 ohm
let s11 = db(2*v(rf_in)-1)
let s11_max_db = vecmax(s11)
echo "s11_max_db = $&s11_max_db"
.endc
