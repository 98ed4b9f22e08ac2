* Lumped coils and transformers

* Q is 10 at 61 GHz, where the loss is a series resistance of w L / 10. The
* kit has no inductor model, so these stand in for the drawn spirals.
.param coil_q=10
.param coil_w=3.8327e11
.param coil_k=0.7

* coil a b
.subckt coil a b l=100p
lc a m {l}
rc m b {coil_w*l/coil_q}
.ends

* transformer with plain windings: p1 p2 primary, s1 s2 secondary
.subckt xfmr p1 p2 s1 s2 lp=100p ls=100p
lp p1 pm {lp}
rp pm p2 {coil_w*lp/coil_q}
ls s1 sm {ls}
rs sm s2 {coil_w*ls/coil_q}
kps lp ls {coil_k}
.ends

* transformer with centre taps: p1 pc p2 primary, s1 sc s2 secondary
* Each winding is two halves coupled to each other by coil_kh, so a half is
* L / (2 (1 + coil_kh)). Every half couples to each half of the other winding
* by coil_k (1 + coil_kh) / 2, so that the whole windings couple by coil_k.
.param coil_kh=0.5
.subckt xfmr_ct p1 pc p2 s1 sc s2 lp=100p ls=100p
lp1 p1 pm1 {lp/(2*(1+coil_kh))}
rp1 pm1 pc {coil_w*lp/2/coil_q}
lp2 pc pm2 {lp/(2*(1+coil_kh))}
rp2 pm2 p2 {coil_w*lp/2/coil_q}
ls1 s1 sm1 {ls/(2*(1+coil_kh))}
rs1 sm1 sc {coil_w*ls/2/coil_q}
ls2 sc sm2 {ls/(2*(1+coil_kh))}
rs2 sm2 s2 {coil_w*ls/2/coil_q}
kpp lp1 lp2 {coil_kh}
kss ls1 ls2 {coil_kh}
k11 lp1 ls1 {coil_k*(1+coil_kh)/2}
k12 lp1 ls2 {coil_k*(1+coil_kh)/2}
k21 lp2 ls1 {coil_k*(1+coil_kh)/2}
k22 lp2 ls2 {coil_k*(1+coil_kh)/2}
.ends
