DSB noise figure estimate: front end, switching core and conversion gain

* -50 dBm tone from the start, code 32, no calibration
.param tone_emf=2m tone_start=0
.include sources.inc
.include hold.inc

* front end alone, its emitter port held at AC ground through sense sources
xfe_only rf_fe ep_fe en_fe tap_fe bias1_fe bias2_fe biasgm_fe vdd 0 frontend
xbias_fe bias1_fe bias2_fe biasgm_fe vtail_lo_fe vtail_q_fe vbp_fe vdd 0 bias_gen
vrf_fe rf_fe_emf 0 dc 0 ac 1
rrf_fe rf_fe_emf rf_fe 50
vsense_p ep_fe port_fe dc 0
vsense_n en_fe port_fe dc 0
vport port_fe 0 {vdd - 0.85}

* differential port current as a noiseless voltage
hsense_p port_out port_mid vsense_p 1
hsense_n port_mid 0 vsense_n -1

* Skip the first Newton solve from the all-zero guess, which leaves NaN in the
* extracted channel, and go straight to gmin stepping (design notes, operating
* point of the extracted channel)
.options noopiter

.control
* front end at 61 GHz, into the AC-grounded emitter port
noise v(port_out) vrf_fe lin 1 61e9 61e9
write noise_frontend.raw inoise_spectrum onoise_spectrum

* switching core, loads and DAC at 100 MHz. The LO sources are 0 V at the
* operating point, so the quad sits at balanced bias.
alter vbb acmag=1
noise v(bb_p,bb_n) vbb lin 1 100e6 100e6
write noise_core.raw onoise_spectrum

* the same at 10 kHz and 1 MHz, where flicker noise adds to it, at 10 kHz with each device's share
noise v(bb_p,bb_n) vbb lin 1 10e3 10e3 1
write noise_core_10khz.raw
noise v(bb_p,bb_n) vbb lin 1 1e6 1e6
write noise_core_1mhz.raw onoise_spectrum

* the core over the IF band, five points a decade, for the datasheet's curve.
* A sweep leaves the integrated noise as the current plot, so step back to
* the spectrum.
noise v(bb_p,bb_n) vbb dec 5 1e3 100e6
setplot previous
write noise_core_band.raw onoise_spectrum

* conversion gain over one IF period after 2 ns of settling
save v(bb_p) v(bb_n) v(rf_emf)
tran 0.4p 12n 0 0.4p
write noise_gain.raw
.endc
