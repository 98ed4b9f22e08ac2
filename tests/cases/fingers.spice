* three-finger nmos and a two-finger pmos as Magic writes them
.subckt cell a b g vdd vss
X0 a g vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u w=4u l=1u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X3 b a vdd vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=2u l=0.13u pre_layout=0
X4 b a vdd vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=2u l=0.13u pre_layout=0
X5 b g vss vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=2u l=0.13u pre_layout=0
X6 vdd a vss rppd l=4.355u w=4u b=0
Cw0 a b 1.5e-15
.ends cell
