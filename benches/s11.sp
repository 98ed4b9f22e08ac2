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

* print the band in 1 GHz steps for the datasheet
foreach ghz 57 58 59 60 61 62 63 64 65 66
  meas ac s11_{$ghz}ghz_db find s11 at={$ghz}e9
end
.endc
