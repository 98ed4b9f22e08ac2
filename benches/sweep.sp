Channel output against input power at code 32

* tone level in dBm from 50 ohm, set with --at tone_dbm=...
.param tone_dbm=-50
.param tone_level={tone_dbm}
.param tone_emf={2 * sqrt(100 * pwr(10, (tone_level - 30) / 10))} tone_start=0
.include sources.inc
.include hold.inc

* LO frequency, set with --at lo_hz=... for a sweep over the band
.param sweep_lo_hz={lo_hz}
.meas tran lo_ghz param='sweep_lo_hz / 1e9'

* sparse solver and charge and voltage tolerances for the long transient
.options klu chgtol=1e-13 vntol=1e-5 abstol=1e-10

.control
save v(vdd) v(rf_emf) v(bb_p) v(bb_n)

* Settle the baseband for 2 ns, then read one IF period
tran 0.45p 12n 0 0.45p
write sweep.raw v(vdd) v(rf_emf) v(bb_p) v(bb_n)
.endc
