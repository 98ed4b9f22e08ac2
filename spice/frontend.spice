* RF front end

.subckt frontend rf_in ep en tap bias1 bias2 bias_gm vdd vss

* first stage and its input match
xlna rf_in bt1 b1 e1 c1 bt2 b2 e2 c2 bias1 bias2 vdd vss lna
* with the 77 fF coupling cap, cancels the Q1 input capacitance at 61 GHz
xlb bt1 b1 coil l=165p
* sets the 50 ohm real part of the input (wT Le, less what the Q1 Miller path takes)
xle1 e1 vss coil l=56p

* interstage
* 1:1, tunes the Q1 collector and the Q2 input as one coupled pair near 61 GHz
xt1 c1 vdd b2 bt2 xfmr lp=100p ls=100p
xcd2 bt2 vss cap_cmim w=30e-6 l=30e-6 m=1
* lowers the Q2 input Q so that the gain stays flat from 57 to 66 GHz
xle2 e2 vss coil l=27p

* balun to the transconductor
* steps the Q2 collector up about 1:2.3 into the degenerated Gm bases, whose
* capacitance the 220 pH secondary resonates. The primary runs end to end from
* c2 to vdd, so its centre tap pc2 is left open.
xt2 c2 pc2 vdd inp tap_gm inn xfmr_ct lp=40p ls=220p
* 200 ohm, so the 6 uA of Gm base current drops about 1 mV
xrg bias_gm tap_gm vss rppd w=1e-6 l=0.5e-6 m=1 b=0
xcdg tap_gm vss cap_cmim w=30e-6 l=30e-6 m=1

* transconductor
xgm inp inn gep gen outp outn vdd vss mixer_gm
* degenerates Q3 and Q4 so that 150 mV peak differential compresses by under 0.5 dB
xlgp gep vss coil l=120p
xlgn gen vss coil l=120p

* current transformer into the quad emitters
* the small primary returns part of the Gm current to vdd, and the larger
* secondary carries the rest to ep and en, for about 5 mS overall
xt3 outp vdd outn ep tap en xfmr_ct lp=165p ls=390p

* bias input decoupling
xcb1 bias1 vss cap_cmim w=20e-6 l=20e-6 m=1
xcb2 bias2 vss cap_cmim w=20e-6 l=20e-6 m=1
xcbg bias_gm vss cap_cmim w=20e-6 l=20e-6 m=1

.ends
