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
C {ipin.sym} -700 -500 0 0 {name=p_vtail lab=vtail}
C {iopin.sym} -700 -460 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -700 -420 0 0 {name=p_vss lab=vss}
T {StrongARM comparator behind a cascoded preamplifier, evaluating while clk is low and resetting while it is high} -700 -1040 0 0 0.2 0.2 {}
T {comp is high when lp is above ln. It returns low in every reset phase, so it is valid from the decision until shortly after the next rising clk edge.} -700 -1000 0 0 0.2 0.2 {}
T {The preamplifier keeps the latch's kick off inp and inn, and divides the latch's offset by its gain.} -700 -960 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 20 -850 3 0 {name=l1 sig_type=std_logic lab=vdd}
N 20 -770 20 -750 {lab=swap_n}
C {lab_pin.sym} 20 -750 1 0 {name=l2 sig_type=std_logic lab=swap_n}
N -20 -800 -40 -800 {lab=swap}
C {lab_pin.sym} -40 -800 0 0 {name=l3 sig_type=std_logic lab=swap}
N 20 -800 40 -800 {lab=vdd}
C {lab_pin.sym} 40 -800 0 1 {name=l4 sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} 20 -610 3 0 {name=l5 sig_type=std_logic lab=swap_n}
N 20 -530 20 -510 {lab=vss}
C {lab_pin.sym} 20 -510 1 0 {name=l6 sig_type=std_logic lab=vss}
N -20 -560 -40 -560 {lab=swap}
C {lab_pin.sym} -40 -560 0 0 {name=l7 sig_type=std_logic lab=swap}
N 20 -560 40 -560 {lab=vss}
C {lab_pin.sym} 40 -560 0 1 {name=l8 sig_type=std_logic lab=vss}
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
C {lab_pin.sym} 320 -850 3 0 {name=l9 sig_type=std_logic lab=inp}
N 320 -770 320 -750 {lab=lp}
C {lab_pin.sym} 320 -750 1 0 {name=l10 sig_type=std_logic lab=lp}
N 280 -800 260 -800 {lab=swap}
C {lab_pin.sym} 260 -800 0 0 {name=l11 sig_type=std_logic lab=swap}
N 320 -800 340 -800 {lab=vdd}
C {lab_pin.sym} 340 -800 0 1 {name=l12 sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} 620 -850 3 0 {name=l13 sig_type=std_logic lab=inn}
N 620 -770 620 -750 {lab=ln}
C {lab_pin.sym} 620 -750 1 0 {name=l14 sig_type=std_logic lab=ln}
N 580 -800 560 -800 {lab=swap}
C {lab_pin.sym} 560 -800 0 0 {name=l15 sig_type=std_logic lab=swap}
N 620 -800 640 -800 {lab=vdd}
C {lab_pin.sym} 640 -800 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {same as MS1} 540 -730 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 920 -850 3 0 {name=l17 sig_type=std_logic lab=inp}
N 920 -770 920 -750 {lab=ln}
C {lab_pin.sym} 920 -750 1 0 {name=l18 sig_type=std_logic lab=ln}
N 880 -800 860 -800 {lab=swap_n}
C {lab_pin.sym} 860 -800 0 0 {name=l19 sig_type=std_logic lab=swap_n}
N 920 -800 940 -800 {lab=vdd}
C {lab_pin.sym} 940 -800 0 1 {name=l20 sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} 1220 -850 3 0 {name=l21 sig_type=std_logic lab=inn}
N 1220 -770 1220 -750 {lab=lp}
C {lab_pin.sym} 1220 -750 1 0 {name=l22 sig_type=std_logic lab=lp}
N 1180 -800 1160 -800 {lab=swap_n}
C {lab_pin.sym} 1160 -800 0 0 {name=l23 sig_type=std_logic lab=swap_n}
N 1220 -800 1240 -800 {lab=vdd}
C {lab_pin.sym} 1240 -800 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {crossed path, same as MS1} 1140 -730 0 0 0.2 0.2 {}
T {Preamplifier, static} 0 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MPAP
l=0.2u
w=48u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
as=10.02p ad=9.12p ps=60.68u pd=54.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -230 20 -250 {lab=cas_n}
C {lab_pin.sym} 20 -250 3 0 {name=l25 sig_type=std_logic lab=cas_n}
N 20 -170 20 -150 {lab=pa_src}
C {lab_pin.sym} 20 -150 1 0 {name=l26 sig_type=std_logic lab=pa_src}
N -20 -200 -40 -200 {lab=lp}
C {lab_pin.sym} -40 -200 0 0 {name=l27 sig_type=std_logic lab=lp}
N 20 -200 40 -200 {lab=vss}
C {lab_pin.sym} 40 -200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {WL 9.6 um2 for 1.8 mV sigma, weak inversion for gain} -60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MPAN
l=0.2u
w=48u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
as=10.02p ad=9.12p ps=60.68u pd=54.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 320 -230 320 -250 {lab=cas_p}
C {lab_pin.sym} 320 -250 3 0 {name=l29 sig_type=std_logic lab=cas_p}
N 320 -170 320 -150 {lab=pa_src}
C {lab_pin.sym} 320 -150 1 0 {name=l30 sig_type=std_logic lab=pa_src}
N 280 -200 260 -200 {lab=ln}
C {lab_pin.sym} 260 -200 0 0 {name=l31 sig_type=std_logic lab=ln}
N 320 -200 340 -200 {lab=vss}
C {lab_pin.sym} 340 -200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {same as MPAP, interdigitated} 240 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MPCP
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
as=5.76p ad=4.56p ps=34.88u pd=26.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 620 -230 620 -250 {lab=amp_n}
C {lab_pin.sym} 620 -250 3 0 {name=l33 sig_type=std_logic lab=amp_n}
N 620 -170 620 -150 {lab=cas_n}
C {lab_pin.sym} 620 -150 1 0 {name=l34 sig_type=std_logic lab=cas_n}
N 580 -200 560 -200 {lab=vdd}
C {lab_pin.sym} 560 -200 0 0 {name=l35 sig_type=std_logic lab=vdd}
N 620 -200 640 -200 {lab=vss}
C {lab_pin.sym} 640 -200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {cascode, keeps the latch kick off lp. Wide, so MPAP keeps 0.13 V at ss} 540 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MPCN
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
as=5.76p ad=4.56p ps=34.88u pd=26.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 -230 920 -250 {lab=amp_p}
C {lab_pin.sym} 920 -250 3 0 {name=l37 sig_type=std_logic lab=amp_p}
N 920 -170 920 -150 {lab=cas_p}
C {lab_pin.sym} 920 -150 1 0 {name=l38 sig_type=std_logic lab=cas_p}
N 880 -200 860 -200 {lab=vdd}
C {lab_pin.sym} 860 -200 0 0 {name=l39 sig_type=std_logic lab=vdd}
N 920 -200 940 -200 {lab=vss}
C {lab_pin.sym} 940 -200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {same as MPCP} 840 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MPAT
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1220 -230 1220 -250 {lab=pa_src}
C {lab_pin.sym} 1220 -250 3 0 {name=l41 sig_type=std_logic lab=pa_src}
N 1220 -170 1220 -150 {lab=vss}
C {lab_pin.sym} 1220 -150 1 0 {name=l42 sig_type=std_logic lab=vss}
N 1180 -200 1160 -200 {lab=vtail}
C {lab_pin.sym} 1160 -200 0 0 {name=l43 sig_type=std_logic lab=vtail}
N 1220 -200 1240 -200 {lab=vss}
C {lab_pin.sym} 1240 -200 0 1 {name=l44 sig_type=std_logic lab=vss}
T {copy of the quad tail reference, about 70 uA} 1140 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -200 0 0 {name=RLP model=rppd spiceprefix=X w=1u l=19u m=1 b=0 body=vss}
C {lab_pin.sym} 1500 -230 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 -170 0 1 {name=l46 sig_type=std_logic lab=amp_p}
T {5 kohm, about 0.18 V drop, gain 4.5 at ss and 3.3 at ff} 1440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -200 0 0 {name=RLN model=rppd spiceprefix=X w=1u l=19u m=1 b=0 body=vss}
C {lab_pin.sym} 1800 -230 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 -170 0 1 {name=l48 sig_type=std_logic lab=amp_n}
T {same as RLP} 1740 -150 0 0 0.2 0.2 {}
T {Latch and clock} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCKP
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -30 20 -50 {lab=vdd}
C {lab_pin.sym} 20 -50 3 0 {name=l49 sig_type=std_logic lab=vdd}
N 20 30 20 50 {lab=clk_n}
C {lab_pin.sym} 20 50 1 0 {name=l50 sig_type=std_logic lab=clk_n}
N -20 0 -40 0 {lab=clk}
C {lab_pin.sym} -40 0 0 0 {name=l51 sig_type=std_logic lab=clk}
N 20 0 40 0 {lab=vdd}
C {lab_pin.sym} 40 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {drives tail and four reset gates} -60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MCKN
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 210 20 190 {lab=clk_n}
C {lab_pin.sym} 20 190 3 0 {name=l53 sig_type=std_logic lab=clk_n}
N 20 270 20 290 {lab=vss}
C {lab_pin.sym} 20 290 1 0 {name=l54 sig_type=std_logic lab=vss}
N -20 240 -40 240 {lab=clk}
C {lab_pin.sym} -40 240 0 0 {name=l55 sig_type=std_logic lab=clk}
N 20 240 40 240 {lab=vss}
C {lab_pin.sym} 40 240 0 1 {name=l56 sig_type=std_logic lab=vss}
T {clock inverter pull-down} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MRDP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 320 -30 320 -50 {lab=vdd}
C {lab_pin.sym} 320 -50 3 0 {name=l57 sig_type=std_logic lab=vdd}
N 320 30 320 50 {lab=dp}
C {lab_pin.sym} 320 50 1 0 {name=l58 sig_type=std_logic lab=dp}
N 280 0 260 0 {lab=clk_n}
C {lab_pin.sym} 260 0 0 0 {name=l59 sig_type=std_logic lab=clk_n}
N 320 0 340 0 {lab=vdd}
C {lab_pin.sym} 340 0 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {resets dp within the high phase at ss} 240 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MRSN
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 620 -30 620 -50 {lab=vdd}
C {lab_pin.sym} 620 -50 3 0 {name=l61 sig_type=std_logic lab=vdd}
N 620 30 620 50 {lab=latch_p}
C {lab_pin.sym} 620 50 1 0 {name=l62 sig_type=std_logic lab=latch_p}
N 580 0 560 0 {lab=clk_n}
C {lab_pin.sym} 560 0 0 0 {name=l63 sig_type=std_logic lab=clk_n}
N 620 0 640 0 {lab=vdd}
C {lab_pin.sym} 640 0 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {resets latch_p within the high phase at ss} 540 70 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 920 -50 3 0 {name=l65 sig_type=std_logic lab=vdd}
N 920 30 920 50 {lab=latch_p}
C {lab_pin.sym} 920 50 1 0 {name=l66 sig_type=std_logic lab=latch_p}
N 880 0 860 0 {lab=latch_n}
C {lab_pin.sym} 860 0 0 0 {name=l67 sig_type=std_logic lab=latch_n}
N 920 0 940 0 {lab=vdd}
C {lab_pin.sym} 940 0 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {regeneration, short for speed} 840 70 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1220 -50 3 0 {name=l69 sig_type=std_logic lab=vdd}
N 1220 30 1220 50 {lab=latch_n}
C {lab_pin.sym} 1220 50 1 0 {name=l70 sig_type=std_logic lab=latch_n}
N 1180 0 1160 0 {lab=latch_p}
C {lab_pin.sym} 1160 0 0 0 {name=l71 sig_type=std_logic lab=latch_p}
N 1220 0 1240 0 {lab=vdd}
C {lab_pin.sym} 1240 0 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {same as MLPP} 1140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MRRN
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1520 -30 1520 -50 {lab=vdd}
C {lab_pin.sym} 1520 -50 3 0 {name=l73 sig_type=std_logic lab=vdd}
N 1520 30 1520 50 {lab=latch_n}
C {lab_pin.sym} 1520 50 1 0 {name=l74 sig_type=std_logic lab=latch_n}
N 1480 0 1460 0 {lab=clk_n}
C {lab_pin.sym} 1460 0 0 0 {name=l75 sig_type=std_logic lab=clk_n}
N 1520 0 1540 0 {lab=vdd}
C {lab_pin.sym} 1540 0 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {same as MRSN} 1440 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MRDN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1820 -30 1820 -50 {lab=vdd}
C {lab_pin.sym} 1820 -50 3 0 {name=l77 sig_type=std_logic lab=vdd}
N 1820 30 1820 50 {lab=dn}
C {lab_pin.sym} 1820 50 1 0 {name=l78 sig_type=std_logic lab=dn}
N 1780 0 1760 0 {lab=clk_n}
C {lab_pin.sym} 1760 0 0 0 {name=l79 sig_type=std_logic lab=clk_n}
N 1820 0 1840 0 {lab=vdd}
C {lab_pin.sym} 1840 0 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {same as MRDP} 1740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 240 0 0 {name=MLNP
l=0.2u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 210 920 190 {lab=latch_p}
C {lab_pin.sym} 920 190 3 0 {name=l81 sig_type=std_logic lab=latch_p}
N 920 270 920 290 {lab=dp}
C {lab_pin.sym} 920 290 1 0 {name=l82 sig_type=std_logic lab=dp}
N 880 240 860 240 {lab=latch_n}
C {lab_pin.sym} 860 240 0 0 {name=l83 sig_type=std_logic lab=latch_n}
N 920 240 940 240 {lab=vss}
C {lab_pin.sym} 940 240 0 1 {name=l84 sig_type=std_logic lab=vss}
T {wide, because it regenerates near threshold at ss} 840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=MLNN
l=0.2u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1220 210 1220 190 {lab=latch_n}
C {lab_pin.sym} 1220 190 3 0 {name=l85 sig_type=std_logic lab=latch_n}
N 1220 270 1220 290 {lab=dn}
C {lab_pin.sym} 1220 290 1 0 {name=l86 sig_type=std_logic lab=dn}
N 1180 240 1160 240 {lab=latch_p}
C {lab_pin.sym} 1160 240 0 0 {name=l87 sig_type=std_logic lab=latch_p}
N 1220 240 1240 240 {lab=vss}
C {lab_pin.sym} 1240 240 0 1 {name=l88 sig_type=std_logic lab=vss}
T {same as MLNP} 1140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 480 0 0 {name=MINP
l=0.15u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 450 920 430 {lab=dp}
C {lab_pin.sym} 920 430 3 0 {name=l89 sig_type=std_logic lab=dp}
N 920 510 920 530 {lab=tail}
C {lab_pin.sym} 920 530 1 0 {name=l90 sig_type=std_logic lab=tail}
N 880 480 860 480 {lab=amp_p}
C {lab_pin.sym} 860 480 0 0 {name=l91 sig_type=std_logic lab=amp_p}
N 920 480 940 480 {lab=vss}
C {lab_pin.sym} 940 480 0 1 {name=l92 sig_type=std_logic lab=vss}
T {offset divided by the preamplifier gain} 840 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MINN
l=0.15u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1220 450 1220 430 {lab=dn}
C {lab_pin.sym} 1220 430 3 0 {name=l93 sig_type=std_logic lab=dn}
N 1220 510 1220 530 {lab=tail}
C {lab_pin.sym} 1220 530 1 0 {name=l94 sig_type=std_logic lab=tail}
N 1180 480 1160 480 {lab=amp_n}
C {lab_pin.sym} 1160 480 0 0 {name=l95 sig_type=std_logic lab=amp_n}
N 1220 480 1240 480 {lab=vss}
C {lab_pin.sym} 1240 480 0 1 {name=l96 sig_type=std_logic lab=vss}
T {same as MINP, interdigitated} 1140 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 720 0 0 {name=MTAIL
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1070 690 1070 670 {lab=tail}
C {lab_pin.sym} 1070 670 3 0 {name=l97 sig_type=std_logic lab=tail}
N 1070 750 1070 770 {lab=vss}
C {lab_pin.sym} 1070 770 1 0 {name=l98 sig_type=std_logic lab=vss}
N 1030 720 1010 720 {lab=clk_n}
C {lab_pin.sym} 1010 720 0 0 {name=l99 sig_type=std_logic lab=clk_n}
N 1070 720 1090 720 {lab=vss}
C {lab_pin.sym} 1090 720 0 1 {name=l100 sig_type=std_logic lab=vss}
T {pulls the tail down fast at ss} 990 790 0 0 0.2 0.2 {}
T {Output, one inverter from each latch node} 2100 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -800 0 0 {name=MOPP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 -830 2120 -850 {lab=vdd}
C {lab_pin.sym} 2120 -850 3 0 {name=l101 sig_type=std_logic lab=vdd}
N 2120 -770 2120 -750 {lab=comp}
C {lab_pin.sym} 2120 -750 1 0 {name=l102 sig_type=std_logic lab=comp}
N 2080 -800 2060 -800 {lab=latch_p}
C {lab_pin.sym} 2060 -800 0 0 {name=l103 sig_type=std_logic lab=latch_p}
N 2120 -800 2140 -800 {lab=vdd}
C {lab_pin.sym} 2140 -800 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {comp rises one stage after latch_p falls} 2040 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -560 0 0 {name=MOPN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 -590 2120 -610 {lab=comp}
C {lab_pin.sym} 2120 -610 3 0 {name=l105 sig_type=std_logic lab=comp}
N 2120 -530 2120 -510 {lab=vss}
C {lab_pin.sym} 2120 -510 1 0 {name=l106 sig_type=std_logic lab=vss}
N 2080 -560 2060 -560 {lab=latch_p}
C {lab_pin.sym} 2060 -560 0 0 {name=l107 sig_type=std_logic lab=latch_p}
N 2120 -560 2140 -560 {lab=vss}
C {lab_pin.sym} 2140 -560 0 1 {name=l108 sig_type=std_logic lab=vss}
T {pulls comp low in the reset phase} 2040 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -800 0 0 {name=MONP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2420 -830 2420 -850 {lab=vdd}
C {lab_pin.sym} 2420 -850 3 0 {name=l109 sig_type=std_logic lab=vdd}
N 2420 -770 2420 -750 {lab=reset}
C {lab_pin.sym} 2420 -750 1 0 {name=l110 sig_type=std_logic lab=reset}
N 2380 -800 2360 -800 {lab=latch_n}
C {lab_pin.sym} 2360 -800 0 0 {name=l111 sig_type=std_logic lab=latch_n}
N 2420 -800 2440 -800 {lab=vdd}
C {lab_pin.sym} 2440 -800 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {same load on latch_n as on latch_p} 2340 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -560 0 0 {name=MONN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2420 -590 2420 -610 {lab=reset}
C {lab_pin.sym} 2420 -610 3 0 {name=l113 sig_type=std_logic lab=reset}
N 2420 -530 2420 -510 {lab=vss}
C {lab_pin.sym} 2420 -510 1 0 {name=l114 sig_type=std_logic lab=vss}
N 2380 -560 2360 -560 {lab=latch_n}
C {lab_pin.sym} 2360 -560 0 0 {name=l115 sig_type=std_logic lab=latch_n}
N 2420 -560 2440 -560 {lab=vss}
C {lab_pin.sym} 2440 -560 0 1 {name=l116 sig_type=std_logic lab=vss}
T {same as MOPN} 2340 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -800 0 0 {name=MDLP
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2720 -830 2720 -850 {lab=vdd}
C {lab_pin.sym} 2720 -850 3 0 {name=l117 sig_type=std_logic lab=vdd}
N 2720 -770 2720 -750 {lab=reset_load}
C {lab_pin.sym} 2720 -750 1 0 {name=l118 sig_type=std_logic lab=reset_load}
N 2680 -800 2660 -800 {lab=reset}
C {lab_pin.sym} 2660 -800 0 0 {name=l119 sig_type=std_logic lab=reset}
N 2720 -800 2740 -800 {lab=vdd}
C {lab_pin.sym} 2740 -800 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {dummy kit buffer input, as comp drives in rx} 2640 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -560 0 0 {name=MDLN
l=0.13u
w=0.55u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.187p ad=0.187p ps=1.78u pd=1.78u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2720 -590 2720 -610 {lab=reset_load}
C {lab_pin.sym} 2720 -610 3 0 {name=l121 sig_type=std_logic lab=reset_load}
N 2720 -530 2720 -510 {lab=vss}
C {lab_pin.sym} 2720 -510 1 0 {name=l122 sig_type=std_logic lab=vss}
N 2680 -560 2660 -560 {lab=reset}
C {lab_pin.sym} 2660 -560 0 0 {name=l123 sig_type=std_logic lab=reset}
N 2720 -560 2740 -560 {lab=vss}
C {lab_pin.sym} 2740 -560 0 1 {name=l124 sig_type=std_logic lab=vss}
T {same as MDLP} 2640 -490 0 0 0.2 0.2 {}
