Model input power sweep at 100 MHz IF

.param tone_emf=2m

* supply
vsupply vdd 0 {vdd}

* RF and LO from 50 ohm, as in the channel benches, with no LO leak
vtone rf_emf 0 sin(0 {tone_emf} 61g)
rrf rf_emf rf_in 50
vlop lop_emf 0 sin(0 0.4472 60.9g 0 0 0)
vlon lon_emf 0 sin(0 0.4472 60.9g 0 0 180)
rlop lop_emf lo_p 50
rlon lon_emf lo_n 50

* code 32 and swap low, from the channel benches
.include ../hold.inc

* baseband load
rbb bb_p bb_n 2k
cbb bb_p bb_n 100f

nrx rf_in lo_p lo_n bb_p bb_n code5 code4 code3 code2 code1 code0 swap comp vdd 0 channel

.control
pre_osdi vband_rx.osdi
set appendwrite
save v(rf_emf) v(bb_p) v(bb_n)

* EMF/2 at -50 and -40 dBm, then -36 to 0 dBm in 2 dB steps
foreach level 2m 6.325m 10.02m 12.62m 15.88m 20m 25.18m 31.70m 39.91m 50.24m 63.25m 79.62m 100.2m 126.2m 158.9m 200m 251.8m 317m 399.1m 502.4m 632.5m
  alterparam tone_emf = $level
  reset
  tran 0.5p 11.0001n 0 0.5p
  write sweep.raw v(rf_emf) v(bb_p) v(bb_n)
  destroy all
end
.endc
.end
