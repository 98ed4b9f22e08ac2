v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mixer transconductor} -400 -520 0 0 0.5 0.5 {}
C {ipin.sym} -380 -440 0 0 {name=p0 lab=inp}
C {ipin.sym} -380 -420 0 0 {name=p1 lab=inn}
C {iopin.sym} -380 -400 0 0 {name=p2 lab=ep}
C {iopin.sym} -380 -380 0 0 {name=p3 lab=en}
C {opin.sym} -380 -360 0 0 {name=p4 lab=outp}
C {opin.sym} -380 -340 0 0 {name=p5 lab=outn}
C {iopin.sym} -380 -320 0 0 {name=p6 lab=vdd}
C {iopin.sym} -380 -300 0 0 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 20 -330 0 1 {name=l8 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 -300 0 0 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -270 0 1 {name=l10 sig_type=std_logic lab=ep}
C {lab_pin.sym} 20 -300 0 1 {name=l11 sig_type=std_logic lab=vss}
T {Nx=6, 3 mA, Lg sets the linearity} -40 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -300 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 220 -330 0 1 {name=l12 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 -300 0 0 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 -270 0 1 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 -300 0 1 {name=l15 sig_type=std_logic lab=vss}
T {Nx=6, matches Q3} 160 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -270 0 1 {name=l17 sig_type=std_logic lab=vss}
T {1.35 pF local return for the T3 centre tap} 360 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 -60 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 -90 0 1 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 -30 0 1 {name=l19 sig_type=std_logic lab=vss}
T {inp route to T2, 50 um} -40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 140 -60 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 140 -90 0 1 {name=l20 sig_type=std_logic lab=inn}
C {lab_pin.sym} 140 -30 0 1 {name=l21 sig_type=std_logic lab=vss}
T {inn route to T2, 50 um} 100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 280 -60 0 0 {name=CW3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 280 -90 0 1 {name=l22 sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 -30 0 1 {name=l23 sig_type=std_logic lab=vss}
T {outp route to T3, 60 um} 240 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 -60 0 0 {name=CW4 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l24 sig_type=std_logic lab=outn}
C {lab_pin.sym} 420 -30 0 1 {name=l25 sig_type=std_logic lab=vss}
T {outn route to T3, 60 um} 380 0 0 0 0.2 0.2 {}
