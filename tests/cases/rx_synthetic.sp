* Synthetic channel waveforms with known figures

* figures that the measurement must return
.param if_amp=10m offset_before=20m offset_after=-3m load=120

* supply with a resistive load (1.2 V over 120 ohm is 12 mW)
vsupply vdd 0 1.2
rload vdd 0 {load}

* RF source EMF: 2 mV tone at 61 GHz from 40 ns, 6.32 mV leak at 60.9 GHz
vtone rf_emf leak_node sin(0 2m 61g 40n)
vleak leak_node 0 sin(0 6.32m 60.9g)
rrf rf_emf 0 1meg

* clock, reset and enable as the channel benches drive them
vclk clk 0 pulse(0 1.2 0.95n 50p 50p 0.95n 2n)
vrst rst_n 0 pwl(0 0 2n 0 2.05n 1.2)
ven cal_en 0 pwl(0 0 6n 0 6.05n 1.2 36n 1.2 36.05n 0)

* SAR outputs: code 32 before, 37 from clock 15 (35 ns), swap in pass B
vdone cal_done 0 pwl(0 0 35.02n 0 35.07n 1.2)
vswap swap 0 pwl(0 0 21.02n 0 21.07n 1.2 35.02n 1.2 35.07n 0)
vc5 code5 0 1.2
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 pwl(0 0 35.02n 0 35.07n 1.2)
vc1 code1 0 0
vc0 code0 0 pwl(0 0 35.02n 0 35.07n 1.2)

* LO at the quad bases: 150 mV and 160 mV peak around the supply
vlobp lobp vdd sin(0 150m 60.9g)
vlobn lobn vdd sin(0 160m 60.9g 0 0 180)

* baseband: offset steps at cal_done, IF tone from 40 ns, split evenly
boff bb_mid 0 v = {offset_before} + ({offset_after} - {offset_before}) * (time > 35.1n) + {if_amp} * sin(2 * pi * 100meg * (time - 40n)) * (time > 40n)
ebp bb_p cm bb_mid 0 0.5
ebn bb_n cm bb_mid 0 -0.5
vcm cm 0 1.0

.control
tran 0.4p 62n 0 0.4p
let lo_base_p = v(lobp)
let lo_base_n = v(lobn)
write rx.raw v(vdd) i(vsupply) v(rf_emf) v(clk) v(rst_n) v(cal_en) v(cal_done) v(swap) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(bb_p) v(bb_n) lo_base_p lo_base_n
.endc
.end
