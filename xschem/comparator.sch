v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -700 0 0 {name=p_inp lab=inp}
C {ipin.sym} -700 -660 0 0 {name=p_inn lab=inn}
C {ipin.sym} -700 -620 0 0 {name=p_swap lab=swap}
C {ipin.sym} -700 -580 0 0 {name=p_clk lab=clk}
C {opin.sym} -700 -540 0 0 {name=p_comp lab=comp}
C {iopin.sym} -700 -500 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -700 -460 0 0 {name=p_vss lab=vss}
T {StrongARM comparator, evaluating while clk is low and resetting while it is high} -700 -1000 0 0 0.2 0.2 {}
T {comp is high when lp is above ln, and the NAND latch holds it through the reset phase} -700 -960 0 0 0.2 0.2 {}
T {Input swap (swap low passes inp to lp and inn to ln, swap high crosses them)} 0 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=MSWP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -830 20 -850 {lab=vdd}
C {lab_pin.sym} 20 -850 3 0 {name=l18 sig_type=std_logic lab=vdd}
N 20 -770 20 -750 {lab=swap_n}
C {lab_pin.sym} 20 -750 1 0 {name=l20 sig_type=std_logic lab=swap_n}
N -20 -800 -40 -800 {lab=swap}
C {lab_pin.sym} -40 -800 0 0 {name=l22 sig_type=std_logic lab=swap}
N 20 -800 40 -800 {lab=vdd}
C {lab_pin.sym} 40 -800 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {drives two 12 um switch gates} -60 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -560 0 0 {name=MSWN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -590 20 -610 {lab=swap_n}
C {lab_pin.sym} 20 -610 3 0 {name=l28 sig_type=std_logic lab=swap_n}
N 20 -530 20 -510 {lab=vss}
C {lab_pin.sym} 20 -510 1 0 {name=l30 sig_type=std_logic lab=vss}
N -20 -560 -40 -560 {lab=swap}
C {lab_pin.sym} -40 -560 0 0 {name=l32 sig_type=std_logic lab=swap}
N 20 -560 40 -560 {lab=vss}
C {lab_pin.sym} 40 -560 0 1 {name=l34 sig_type=std_logic lab=vss}
T {swap inverter pull-down} -60 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -800 0 0 {name=MS1
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
as=3.18p ad=2.28p ps=20.12u pd=13.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 320 -830 320 -850 {lab=inp}
C {lab_pin.sym} 320 -850 3 0 {name=l38 sig_type=std_logic lab=inp}
N 320 -770 320 -750 {lab=lp}
C {lab_pin.sym} 320 -750 1 0 {name=l40 sig_type=std_logic lab=lp}
N 280 -800 260 -800 {lab=swap}
C {lab_pin.sym} 260 -800 0 0 {name=l42 sig_type=std_logic lab=swap}
N 320 -800 340 -800 {lab=vdd}
C {lab_pin.sym} 340 -800 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {PMOS because the inputs sit near vdd, 230 ohm on} 240 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=MS2
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
as=3.18p ad=2.28p ps=20.12u pd=13.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 620 -830 620 -850 {lab=inn}
C {lab_pin.sym} 620 -850 3 0 {name=l48 sig_type=std_logic lab=inn}
N 620 -770 620 -750 {lab=ln}
C {lab_pin.sym} 620 -750 1 0 {name=l50 sig_type=std_logic lab=ln}
N 580 -800 560 -800 {lab=swap}
C {lab_pin.sym} 560 -800 0 0 {name=l52 sig_type=std_logic lab=swap}
N 620 -800 640 -800 {lab=vdd}
C {lab_pin.sym} 640 -800 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {wide, so Ron mismatch times kick-back stays below 0.5 mV} 540 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -800 0 0 {name=MS3
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
as=3.18p ad=2.28p ps=20.12u pd=13.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 -830 920 -850 {lab=inp}
C {lab_pin.sym} 920 -850 3 0 {name=l58 sig_type=std_logic lab=inp}
N 920 -770 920 -750 {lab=ln}
C {lab_pin.sym} 920 -750 1 0 {name=l60 sig_type=std_logic lab=ln}
N 880 -800 860 -800 {lab=swap_n}
C {lab_pin.sym} 860 -800 0 0 {name=l62 sig_type=std_logic lab=swap_n}
N 920 -800 940 -800 {lab=vdd}
C {lab_pin.sym} 940 -800 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {crossed path, same as MS1} 840 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -800 0 0 {name=MS4
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
as=3.18p ad=2.28p ps=20.12u pd=13.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1220 -830 1220 -850 {lab=inn}
C {lab_pin.sym} 1220 -850 3 0 {name=l68 sig_type=std_logic lab=inn}
N 1220 -770 1220 -750 {lab=lp}
C {lab_pin.sym} 1220 -750 1 0 {name=l70 sig_type=std_logic lab=lp}
N 1180 -800 1160 -800 {lab=swap_n}
C {lab_pin.sym} 1160 -800 0 0 {name=l72 sig_type=std_logic lab=swap_n}
N 1220 -800 1240 -800 {lab=vdd}
C {lab_pin.sym} 1240 -800 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {crossed path, same as MS1} 1140 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCKP
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -30 20 -50 {lab=vdd}
C {lab_pin.sym} 20 -50 3 0 {name=l78 sig_type=std_logic lab=vdd}
N 20 30 20 50 {lab=clk_n}
C {lab_pin.sym} 20 50 1 0 {name=l80 sig_type=std_logic lab=clk_n}
N -20 0 -40 0 {lab=clk}
C {lab_pin.sym} -40 0 0 0 {name=l82 sig_type=std_logic lab=clk}
N 20 0 40 0 {lab=vdd}
C {lab_pin.sym} 40 0 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {drives tail and four reset gates} -60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MCKN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 210 20 190 {lab=clk_n}
C {lab_pin.sym} 20 190 3 0 {name=l88 sig_type=std_logic lab=clk_n}
N 20 270 20 290 {lab=vss}
C {lab_pin.sym} 20 290 1 0 {name=l90 sig_type=std_logic lab=vss}
N -20 240 -40 240 {lab=clk}
C {lab_pin.sym} -40 240 0 0 {name=l92 sig_type=std_logic lab=clk}
N 20 240 40 240 {lab=vss}
C {lab_pin.sym} 40 240 0 1 {name=l94 sig_type=std_logic lab=vss}
T {clock inverter pull-down} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MRDP
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 320 -30 320 -50 {lab=vdd}
C {lab_pin.sym} 320 -50 3 0 {name=l98 sig_type=std_logic lab=vdd}
N 320 30 320 50 {lab=dp}
C {lab_pin.sym} 320 50 1 0 {name=l100 sig_type=std_logic lab=dp}
N 280 0 260 0 {lab=clk_n}
C {lab_pin.sym} 260 0 0 0 {name=l102 sig_type=std_logic lab=clk_n}
N 320 0 340 0 {lab=vdd}
C {lab_pin.sym} 340 0 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {resets dp fully at ss to leave no memory} 240 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MRSN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 620 -30 620 -50 {lab=vdd}
C {lab_pin.sym} 620 -50 3 0 {name=l108 sig_type=std_logic lab=vdd}
N 620 30 620 50 {lab=latch_p}
C {lab_pin.sym} 620 50 1 0 {name=l110 sig_type=std_logic lab=latch_p}
N 580 0 560 0 {lab=clk_n}
C {lab_pin.sym} 560 0 0 0 {name=l112 sig_type=std_logic lab=clk_n}
N 620 0 640 0 {lab=vdd}
C {lab_pin.sym} 640 0 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {resets latch_p fully at ss} 540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MLPP
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 -30 920 -50 {lab=vdd}
C {lab_pin.sym} 920 -50 3 0 {name=l118 sig_type=std_logic lab=vdd}
N 920 30 920 50 {lab=latch_p}
C {lab_pin.sym} 920 50 1 0 {name=l120 sig_type=std_logic lab=latch_p}
N 880 0 860 0 {lab=latch_n}
C {lab_pin.sym} 860 0 0 0 {name=l122 sig_type=std_logic lab=latch_n}
N 920 0 940 0 {lab=vdd}
C {lab_pin.sym} 940 0 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {regeneration, 0.14 of its offset reaches the input} 840 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MLPN
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1220 -30 1220 -50 {lab=vdd}
C {lab_pin.sym} 1220 -50 3 0 {name=l128 sig_type=std_logic lab=vdd}
N 1220 30 1220 50 {lab=latch_n}
C {lab_pin.sym} 1220 50 1 0 {name=l130 sig_type=std_logic lab=latch_n}
N 1180 0 1160 0 {lab=latch_p}
C {lab_pin.sym} 1160 0 0 0 {name=l132 sig_type=std_logic lab=latch_p}
N 1220 0 1240 0 {lab=vdd}
C {lab_pin.sym} 1240 0 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {same as MLPP} 1140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MRRN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1520 -30 1520 -50 {lab=vdd}
C {lab_pin.sym} 1520 -50 3 0 {name=l138 sig_type=std_logic lab=vdd}
N 1520 30 1520 50 {lab=latch_n}
C {lab_pin.sym} 1520 50 1 0 {name=l140 sig_type=std_logic lab=latch_n}
N 1480 0 1460 0 {lab=clk_n}
C {lab_pin.sym} 1460 0 0 0 {name=l142 sig_type=std_logic lab=clk_n}
N 1520 0 1540 0 {lab=vdd}
C {lab_pin.sym} 1540 0 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {same as MRSN} 1440 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MRDN
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1820 -30 1820 -50 {lab=vdd}
C {lab_pin.sym} 1820 -50 3 0 {name=l148 sig_type=std_logic lab=vdd}
N 1820 30 1820 50 {lab=dn}
C {lab_pin.sym} 1820 50 1 0 {name=l150 sig_type=std_logic lab=dn}
N 1780 0 1760 0 {lab=clk_n}
C {lab_pin.sym} 1760 0 0 0 {name=l152 sig_type=std_logic lab=clk_n}
N 1820 0 1840 0 {lab=vdd}
C {lab_pin.sym} 1840 0 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {same as MRDP} 1740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 240 0 0 {name=MLNP
l=0.3u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 210 920 190 {lab=latch_p}
C {lab_pin.sym} 920 190 3 0 {name=l158 sig_type=std_logic lab=latch_p}
N 920 270 920 290 {lab=dp}
C {lab_pin.sym} 920 290 1 0 {name=l160 sig_type=std_logic lab=dp}
N 880 240 860 240 {lab=latch_n}
C {lab_pin.sym} 860 240 0 0 {name=l162 sig_type=std_logic lab=latch_n}
N 920 240 940 240 {lab=vss}
C {lab_pin.sym} 940 240 0 1 {name=l164 sig_type=std_logic lab=vss}
T {WL 2.4 um2, 0.58 of its offset reaches the input} 840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=MLNN
l=0.3u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1220 210 1220 190 {lab=latch_n}
C {lab_pin.sym} 1220 190 3 0 {name=l168 sig_type=std_logic lab=latch_n}
N 1220 270 1220 290 {lab=dn}
C {lab_pin.sym} 1220 290 1 0 {name=l170 sig_type=std_logic lab=dn}
N 1180 240 1160 240 {lab=latch_p}
C {lab_pin.sym} 1160 240 0 0 {name=l172 sig_type=std_logic lab=latch_p}
N 1220 240 1240 240 {lab=vss}
C {lab_pin.sym} 1240 240 0 1 {name=l174 sig_type=std_logic lab=vss}
T {same as MLNP} 1140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 480 0 0 {name=MINP
l=0.2u
w=24u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
as=5.46p ad=4.56p ps=33.64u pd=27.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 450 920 430 {lab=dp}
C {lab_pin.sym} 920 430 3 0 {name=l178 sig_type=std_logic lab=dp}
N 920 510 920 530 {lab=tail}
C {lab_pin.sym} 920 530 1 0 {name=l180 sig_type=std_logic lab=tail}
N 880 480 860 480 {lab=lp}
C {lab_pin.sym} 860 480 0 0 {name=l182 sig_type=std_logic lab=lp}
N 920 480 940 480 {lab=vss}
C {lab_pin.sym} 940 480 0 1 {name=l184 sig_type=std_logic lab=vss}
T {WL 4.8 um2 for 1.8 mV sigma, W/L 120 for low Vov and more gain} 840 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MINN
l=0.2u
w=24u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
as=5.46p ad=4.56p ps=33.64u pd=27.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1220 450 1220 430 {lab=dn}
C {lab_pin.sym} 1220 430 3 0 {name=l188 sig_type=std_logic lab=dn}
N 1220 510 1220 530 {lab=tail}
C {lab_pin.sym} 1220 530 1 0 {name=l190 sig_type=std_logic lab=tail}
N 1180 480 1160 480 {lab=ln}
C {lab_pin.sym} 1160 480 0 0 {name=l192 sig_type=std_logic lab=ln}
N 1220 480 1240 480 {lab=vss}
C {lab_pin.sym} 1240 480 0 1 {name=l194 sig_type=std_logic lab=vss}
T {same as MINP, interdigitated} 1140 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 720 0 0 {name=MTAIL
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1070 690 1070 670 {lab=tail}
C {lab_pin.sym} 1070 670 3 0 {name=l198 sig_type=std_logic lab=tail}
N 1070 750 1070 770 {lab=vss}
C {lab_pin.sym} 1070 770 1 0 {name=l200 sig_type=std_logic lab=vss}
N 1030 720 1010 720 {lab=clk_n}
C {lab_pin.sym} 1010 720 0 0 {name=l202 sig_type=std_logic lab=clk_n}
N 1070 720 1090 720 {lab=vss}
C {lab_pin.sym} 1090 720 0 1 {name=l204 sig_type=std_logic lab=vss}
T {limits the pair current and the kick at lp to 0.1 V} 990 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -800 0 0 {name=MB1PP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 -830 2120 -850 {lab=vdd}
C {lab_pin.sym} 2120 -850 3 0 {name=l208 sig_type=std_logic lab=vdd}
N 2120 -770 2120 -750 {lab=set}
C {lab_pin.sym} 2120 -750 1 0 {name=l210 sig_type=std_logic lab=set}
N 2080 -800 2060 -800 {lab=latch_p}
C {lab_pin.sym} 2060 -800 0 0 {name=l212 sig_type=std_logic lab=latch_p}
N 2120 -800 2140 -800 {lab=vdd}
C {lab_pin.sym} 2140 -800 0 1 {name=l214 sig_type=std_logic lab=vdd}
T {small equal load on latch_p} 2040 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -560 0 0 {name=MB1PN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 -590 2120 -610 {lab=set}
C {lab_pin.sym} 2120 -610 3 0 {name=l218 sig_type=std_logic lab=set}
N 2120 -530 2120 -510 {lab=vss}
C {lab_pin.sym} 2120 -510 1 0 {name=l220 sig_type=std_logic lab=vss}
N 2080 -560 2060 -560 {lab=latch_p}
C {lab_pin.sym} 2060 -560 0 0 {name=l222 sig_type=std_logic lab=latch_p}
N 2120 -560 2140 -560 {lab=vss}
C {lab_pin.sym} 2140 -560 0 1 {name=l224 sig_type=std_logic lab=vss}
T {first stage pull-down} 2040 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -800 0 0 {name=MB1NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2420 -830 2420 -850 {lab=vdd}
C {lab_pin.sym} 2420 -850 3 0 {name=l228 sig_type=std_logic lab=vdd}
N 2420 -770 2420 -750 {lab=reset}
C {lab_pin.sym} 2420 -750 1 0 {name=l230 sig_type=std_logic lab=reset}
N 2380 -800 2360 -800 {lab=latch_n}
C {lab_pin.sym} 2360 -800 0 0 {name=l232 sig_type=std_logic lab=latch_n}
N 2420 -800 2440 -800 {lab=vdd}
C {lab_pin.sym} 2440 -800 0 1 {name=l234 sig_type=std_logic lab=vdd}
T {same as MB1PP} 2340 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -560 0 0 {name=MB1NN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2420 -590 2420 -610 {lab=reset}
C {lab_pin.sym} 2420 -610 3 0 {name=l238 sig_type=std_logic lab=reset}
N 2420 -530 2420 -510 {lab=vss}
C {lab_pin.sym} 2420 -510 1 0 {name=l240 sig_type=std_logic lab=vss}
N 2380 -560 2360 -560 {lab=latch_n}
C {lab_pin.sym} 2360 -560 0 0 {name=l242 sig_type=std_logic lab=latch_n}
N 2420 -560 2440 -560 {lab=vss}
C {lab_pin.sym} 2440 -560 0 1 {name=l244 sig_type=std_logic lab=vss}
T {same as MB1PN} 2340 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -800 0 0 {name=MB2PP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2720 -830 2720 -850 {lab=vdd}
C {lab_pin.sym} 2720 -850 3 0 {name=l248 sig_type=std_logic lab=vdd}
N 2720 -770 2720 -750 {lab=set_n}
C {lab_pin.sym} 2720 -750 1 0 {name=l250 sig_type=std_logic lab=set_n}
N 2680 -800 2660 -800 {lab=set}
C {lab_pin.sym} 2660 -800 0 0 {name=l252 sig_type=std_logic lab=set}
N 2720 -800 2740 -800 {lab=vdd}
C {lab_pin.sym} 2740 -800 0 1 {name=l254 sig_type=std_logic lab=vdd}
T {drives one NAND input} 2640 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -560 0 0 {name=MB2PN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2720 -590 2720 -610 {lab=set_n}
C {lab_pin.sym} 2720 -610 3 0 {name=l258 sig_type=std_logic lab=set_n}
N 2720 -530 2720 -510 {lab=vss}
C {lab_pin.sym} 2720 -510 1 0 {name=l260 sig_type=std_logic lab=vss}
N 2680 -560 2660 -560 {lab=set}
C {lab_pin.sym} 2660 -560 0 0 {name=l262 sig_type=std_logic lab=set}
N 2720 -560 2740 -560 {lab=vss}
C {lab_pin.sym} 2740 -560 0 1 {name=l264 sig_type=std_logic lab=vss}
T {second stage pull-down} 2640 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -800 0 0 {name=MB2NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3020 -830 3020 -850 {lab=vdd}
C {lab_pin.sym} 3020 -850 3 0 {name=l268 sig_type=std_logic lab=vdd}
N 3020 -770 3020 -750 {lab=reset_n}
C {lab_pin.sym} 3020 -750 1 0 {name=l270 sig_type=std_logic lab=reset_n}
N 2980 -800 2960 -800 {lab=reset}
C {lab_pin.sym} 2960 -800 0 0 {name=l272 sig_type=std_logic lab=reset}
N 3020 -800 3040 -800 {lab=vdd}
C {lab_pin.sym} 3040 -800 0 1 {name=l274 sig_type=std_logic lab=vdd}
T {same as MB2PP} 2940 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -560 0 0 {name=MB2NN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3020 -590 3020 -610 {lab=reset_n}
C {lab_pin.sym} 3020 -610 3 0 {name=l278 sig_type=std_logic lab=reset_n}
N 3020 -530 3020 -510 {lab=vss}
C {lab_pin.sym} 3020 -510 1 0 {name=l280 sig_type=std_logic lab=vss}
N 2980 -560 2960 -560 {lab=reset}
C {lab_pin.sym} 2960 -560 0 0 {name=l282 sig_type=std_logic lab=reset}
N 3020 -560 3040 -560 {lab=vss}
C {lab_pin.sym} 3040 -560 0 1 {name=l284 sig_type=std_logic lab=vss}
T {same as MB2PN} 2940 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MSP1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 -30 2120 -50 {lab=vdd}
C {lab_pin.sym} 2120 -50 3 0 {name=l288 sig_type=std_logic lab=vdd}
N 2120 30 2120 50 {lab=comp}
C {lab_pin.sym} 2120 50 1 0 {name=l290 sig_type=std_logic lab=comp}
N 2080 0 2060 0 {lab=set_n}
C {lab_pin.sym} 2060 0 0 0 {name=l292 sig_type=std_logic lab=set_n}
N 2120 0 2140 0 {lab=vdd}
C {lab_pin.sym} 2140 0 0 1 {name=l294 sig_type=std_logic lab=vdd}
T {drives comp and its wire} 2040 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MSP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2420 -30 2420 -50 {lab=vdd}
C {lab_pin.sym} 2420 -50 3 0 {name=l298 sig_type=std_logic lab=vdd}
N 2420 30 2420 50 {lab=comp}
C {lab_pin.sym} 2420 50 1 0 {name=l300 sig_type=std_logic lab=comp}
N 2380 0 2360 0 {lab=q_n}
C {lab_pin.sym} 2360 0 0 0 {name=l302 sig_type=std_logic lab=q_n}
N 2420 0 2440 0 {lab=vdd}
C {lab_pin.sym} 2440 0 0 1 {name=l304 sig_type=std_logic lab=vdd}
T {drives comp and its wire} 2340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 240 0 0 {name=MSN1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 210 2120 190 {lab=comp}
C {lab_pin.sym} 2120 190 3 0 {name=l308 sig_type=std_logic lab=comp}
N 2120 270 2120 290 {lab=set_mid}
C {lab_pin.sym} 2120 290 1 0 {name=l310 sig_type=std_logic lab=set_mid}
N 2080 240 2060 240 {lab=set_n}
C {lab_pin.sym} 2060 240 0 0 {name=l312 sig_type=std_logic lab=set_n}
N 2120 240 2140 240 {lab=vss}
C {lab_pin.sym} 2140 240 0 1 {name=l314 sig_type=std_logic lab=vss}
T {series pull-down, 2 um for speed} 2040 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 480 0 0 {name=MSN2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 450 2120 430 {lab=set_mid}
C {lab_pin.sym} 2120 430 3 0 {name=l318 sig_type=std_logic lab=set_mid}
N 2120 510 2120 530 {lab=vss}
C {lab_pin.sym} 2120 530 1 0 {name=l320 sig_type=std_logic lab=vss}
N 2080 480 2060 480 {lab=q_n}
C {lab_pin.sym} 2060 480 0 0 {name=l322 sig_type=std_logic lab=q_n}
N 2120 480 2140 480 {lab=vss}
C {lab_pin.sym} 2140 480 0 1 {name=l324 sig_type=std_logic lab=vss}
T {series pull-down} 2040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MRP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2720 -30 2720 -50 {lab=vdd}
C {lab_pin.sym} 2720 -50 3 0 {name=l328 sig_type=std_logic lab=vdd}
N 2720 30 2720 50 {lab=q_n}
C {lab_pin.sym} 2720 50 1 0 {name=l330 sig_type=std_logic lab=q_n}
N 2680 0 2660 0 {lab=reset_n}
C {lab_pin.sym} 2660 0 0 0 {name=l332 sig_type=std_logic lab=reset_n}
N 2720 0 2740 0 {lab=vdd}
C {lab_pin.sym} 2740 0 0 1 {name=l334 sig_type=std_logic lab=vdd}
T {internal NAND, light load} 2640 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MRP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3020 -30 3020 -50 {lab=vdd}
C {lab_pin.sym} 3020 -50 3 0 {name=l338 sig_type=std_logic lab=vdd}
N 3020 30 3020 50 {lab=q_n}
C {lab_pin.sym} 3020 50 1 0 {name=l340 sig_type=std_logic lab=q_n}
N 2980 0 2960 0 {lab=comp}
C {lab_pin.sym} 2960 0 0 0 {name=l342 sig_type=std_logic lab=comp}
N 3020 0 3040 0 {lab=vdd}
C {lab_pin.sym} 3040 0 0 1 {name=l344 sig_type=std_logic lab=vdd}
T {internal NAND} 2940 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 240 0 0 {name=MRN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2720 210 2720 190 {lab=q_n}
C {lab_pin.sym} 2720 190 3 0 {name=l348 sig_type=std_logic lab=q_n}
N 2720 270 2720 290 {lab=reset_mid}
C {lab_pin.sym} 2720 290 1 0 {name=l350 sig_type=std_logic lab=reset_mid}
N 2680 240 2660 240 {lab=reset_n}
C {lab_pin.sym} 2660 240 0 0 {name=l352 sig_type=std_logic lab=reset_n}
N 2720 240 2740 240 {lab=vss}
C {lab_pin.sym} 2740 240 0 1 {name=l354 sig_type=std_logic lab=vss}
T {series pull-down} 2640 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 480 0 0 {name=MRN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2720 450 2720 430 {lab=reset_mid}
C {lab_pin.sym} 2720 430 3 0 {name=l358 sig_type=std_logic lab=reset_mid}
N 2720 510 2720 530 {lab=vss}
C {lab_pin.sym} 2720 530 1 0 {name=l360 sig_type=std_logic lab=vss}
N 2680 480 2660 480 {lab=comp}
C {lab_pin.sym} 2660 480 0 0 {name=l362 sig_type=std_logic lab=comp}
N 2720 480 2740 480 {lab=vss}
C {lab_pin.sym} 2740 480 0 1 {name=l364 sig_type=std_logic lab=vss}
T {series pull-down} 2640 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 960 0 0 {name=CLP
model=cparasitic
C=4f
spiceprefix=X}
N 0 930 0 910 {lab=lp}
C {lab_pin.sym} 0 910 3 0 {name=l368 sig_type=std_logic lab=lp}
N 0 990 0 1010 {lab=vss}
C {lab_pin.sym} 0 1010 1 0 {name=l370 sig_type=std_logic lab=vss}
T {40 um wire, switches to pair gates} -60 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 960 0 0 {name=CLN
model=cparasitic
C=4f
spiceprefix=X}
N 300 930 300 910 {lab=ln}
C {lab_pin.sym} 300 910 3 0 {name=l374 sig_type=std_logic lab=ln}
N 300 990 300 1010 {lab=vss}
C {lab_pin.sym} 300 1010 1 0 {name=l376 sig_type=std_logic lab=vss}
T {same as CLP} 240 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 960 0 0 {name=CDP
model=cparasitic
C=2f
spiceprefix=X}
N 600 930 600 910 {lab=dp}
C {lab_pin.sym} 600 910 3 0 {name=l380 sig_type=std_logic lab=dp}
N 600 990 600 1010 {lab=vss}
C {lab_pin.sym} 600 1010 1 0 {name=l382 sig_type=std_logic lab=vss}
T {20 um wire, pair drains to latch} 540 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 960 0 0 {name=CDN
model=cparasitic
C=2f
spiceprefix=X}
N 900 930 900 910 {lab=dn}
C {lab_pin.sym} 900 910 3 0 {name=l386 sig_type=std_logic lab=dn}
N 900 990 900 1010 {lab=vss}
C {lab_pin.sym} 900 1010 1 0 {name=l388 sig_type=std_logic lab=vss}
T {same as CDP} 840 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 960 0 0 {name=CLAP
model=cparasitic
C=2f
spiceprefix=X}
N 1200 930 1200 910 {lab=latch_p}
C {lab_pin.sym} 1200 910 3 0 {name=l392 sig_type=std_logic lab=latch_p}
N 1200 990 1200 1010 {lab=vss}
C {lab_pin.sym} 1200 1010 1 0 {name=l394 sig_type=std_logic lab=vss}
T {20 um wire, latch node to buffer} 1140 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 960 0 0 {name=CLAN
model=cparasitic
C=2f
spiceprefix=X}
N 1500 930 1500 910 {lab=latch_n}
C {lab_pin.sym} 1500 910 3 0 {name=l398 sig_type=std_logic lab=latch_n}
N 1500 990 1500 1010 {lab=vss}
C {lab_pin.sym} 1500 1010 1 0 {name=l400 sig_type=std_logic lab=vss}
T {same as CLAP} 1440 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CTAIL
model=cparasitic
C=2f
spiceprefix=X}
N 0 1170 0 1150 {lab=tail}
C {lab_pin.sym} 0 1150 3 0 {name=l404 sig_type=std_logic lab=tail}
N 0 1230 0 1250 {lab=vss}
C {lab_pin.sym} 0 1250 1 0 {name=l406 sig_type=std_logic lab=vss}
T {20 um wire, common source of the pair} -60 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=CCK
model=cparasitic
C=4f
spiceprefix=X}
N 300 1170 300 1150 {lab=clk_n}
C {lab_pin.sym} 300 1150 3 0 {name=l410 sig_type=std_logic lab=clk_n}
N 300 1230 300 1250 {lab=vss}
C {lab_pin.sym} 300 1250 1 0 {name=l412 sig_type=std_logic lab=vss}
T {40 um wire to five gates} 240 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=CSW
model=cparasitic
C=3f
spiceprefix=X}
N 600 1170 600 1150 {lab=swap_n}
C {lab_pin.sym} 600 1150 3 0 {name=l416 sig_type=std_logic lab=swap_n}
N 600 1230 600 1250 {lab=vss}
C {lab_pin.sym} 600 1250 1 0 {name=l418 sig_type=std_logic lab=vss}
T {30 um wire to two switch gates} 540 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1200 0 0 {name=CQN
model=cparasitic
C=1f
spiceprefix=X}
N 900 1170 900 1150 {lab=q_n}
C {lab_pin.sym} 900 1150 3 0 {name=l422 sig_type=std_logic lab=q_n}
N 900 1230 900 1250 {lab=vss}
C {lab_pin.sym} 900 1250 1 0 {name=l424 sig_type=std_logic lab=vss}
T {10 um wire inside the SR latch} 840 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=COUT
model=cparasitic
C=5f
spiceprefix=X}
N 1200 1170 1200 1150 {lab=comp}
C {lab_pin.sym} 1200 1150 3 0 {name=l428 sig_type=std_logic lab=comp}
N 1200 1230 1200 1250 {lab=vss}
C {lab_pin.sym} 1200 1250 1 0 {name=l430 sig_type=std_logic lab=vss}
T {50 um wire to the SAR input} 1140 1270 0 0 0.2 0.2 {}
