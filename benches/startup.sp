bias generator start-up

* ramp the supply from 0 V in 100 ns, or hold it up with forced=1
.param forced=0
vcc vdd 0 pwl(0 {vdd * forced} 100n {vdd})
xbias bias1 bias2 bias_gm vtail_lo vtail_q vbp vdd 0 bias_gen

* load bias1 with the LNA first stage (Nx=6) through its base resistor
xrb1 bias1 lna1_base 0 rppd w=0.5u l=1.7u b=0
xq1 lna1_coll lna1_base 0 0 npn13G2 Nx=6
vsense_lna1 vdd lna1_coll 0

* load bias2 with the second stage and bias_gm with the Gm pair through the T2 tap
xrb2 bias2 lna2_base 0 rppd w=1u l=0.5u b=0
xq2 lna2_coll lna2_base 0 0 npn13G2 Nx=10
vsense_lna2 vdd lna2_coll 0
xrbgm bias_gm gm_base 0 rppd w=1u l=0.5u b=0
xq3 gm_coll gm_base 0 0 npn13G2 Nx=6
xq4 gm_coll gm_base 0 0 npn13G2 Nx=6
vsense_gm vdd gm_coll 0

* add the bias decoupling of the front end
xcb1 bias1 0 cap_cmim w=20u l=20u
xcb2 bias2 0 cap_cmim w=20u l=20u
xcbgm bias_gm 0 cap_cmim w=20u l=20u

* load the tail references with the quad and LO tails under their emitters
xquad_emit vdd vdd quad_emit 0 npn13G2 Nx=4
vsense_quad quad_emit quad_drain 0
xmquad quad_drain vtail_q 0 0 sg13_lv_nmos w=232u l=1u ng=58 as=45.28p ad=44.08p ps=262.64u pd=254.04u
xlo_emit vdd vdd lo_emit 0 npn13G2 Nx=4
vsense_lo lo_emit lo_drain 0
xmlo lo_drain vtail_lo 0 0 sg13_lv_nmos w=48u l=1u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u

* load vbp with one DAC unit into a node 0.22 V below the supply
eload dac_load 0 vdd 0 0.8167
vsense_dac dac_drain dac_load 0
xmdac dac_drain vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* hold both loops at zero current before release (forced=1)
.ic v(xbias.ptat_gate)={vdd * forced} v(xbias.ptat_base)=0 v(xbias.ptat_emit)=0
+ v(xbias.vbe_gate)={vdd * forced} v(xbias.vbe_res)=0 v(xbias.vbe_coll)=0

.options method=gear reltol=1e-4

.control
save i(vsense_lna1) i(vsense_lna2) i(vsense_gm) i(vsense_quad) i(vsense_lo) i(vsense_dac)

* ramp the supply
tran 0.1n 1.2u 0 1n
write startup.raw i(vsense_lna1) i(vsense_quad) i(vsense_lo) i(vsense_dac) i(vsense_lna2) i(vsense_gm)

* release both loops from zero current with the supply up
alterparam forced=1
reset
tran 0.1n 1.2u 0 1n
write startup_forced.raw i(vsense_lna1) i(vsense_quad) i(vsense_lo) i(vsense_dac) i(vsense_lna2) i(vsense_gm)
.endc

.end
