v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=lop_in}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=lon_in}
C {opin.sym} -300 -120 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -80 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=vtail}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p7 lab=vss}
T {Input coupling and bias} 200 -50 0 0 0.3 0.3 {}
T {The bases return to VDD, because at 1.08 V and -20 C the emitters sit only 0.15 V above ground.} 200 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 60 0 0 {name=C1 model=cap_cmim spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 200 30 0 1 {name=l_C1_c0 lab=lop_in}
C {lab_pin.sym} 200 90 0 1 {name=l_C1_c1 lab=basep}
T {about 150 fF, 17 ohm at 61 GHz} 140 110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 60 0 0 {name=C2 model=cap_cmim spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 500 30 0 1 {name=l_C2_c0 lab=lon_in}
C {lab_pin.sym} 500 90 0 1 {name=l_C2_c1 lab=basen}
T {about 150 fF, 17 ohm at 61 GHz} 440 110 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 60 0 0 {name=R1 model=rppd spiceprefix=X w=2u l=7.45u m=1 b=0 body=vss}
C {lab_pin.sym} 800 30 0 1 {name=l_R1_P lab=vdd}
C {lab_pin.sym} 800 90 0 1 {name=l_R1_M lab=basep}
T {1 kohm, 10 mV base current drop} 740 110 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1100 60 0 0 {name=R2 model=rppd spiceprefix=X w=2u l=7.45u m=1 b=0 body=vss}
C {lab_pin.sym} 1100 30 0 1 {name=l_R2_P lab=vdd}
C {lab_pin.sym} 1100 90 0 1 {name=l_R2_M lab=basen}
T {1 kohm, 10 mV base current drop} 1040 110 0 0 0.15 0.15 {}
T {Differential pair and tail} 200 210 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 200 320 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 290 0 1 {name=l_Q9_C lab=outn}
C {lab_pin.sym} 180 320 0 0 {name=l_Q9_B lab=basep}
C {lab_pin.sym} 220 350 0 1 {name=l_Q9_E lab=emit}
C {lab_pin.sym} 220 320 0 1 {name=l_Q9_S lab=vss}
T {two emitters at 1 mA each} 140 370 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 500 320 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 520 290 0 1 {name=l_Q10_C lab=outp}
C {lab_pin.sym} 480 320 0 0 {name=l_Q10_B lab=basen}
C {lab_pin.sym} 520 350 0 1 {name=l_Q10_E lab=emit}
C {lab_pin.sym} 520 320 0 1 {name=l_Q10_S lab=vss}
T {two emitters at 1 mA each} 440 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=48u l=1u ng=12 m=1 as=10.32p ad=9.12p ps=61.16u pd=52.56u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 290 0 1 {name=l_M1_D lab=emit}
C {lab_pin.sym} 780 320 0 0 {name=l_M1_G lab=vtail}
C {lab_pin.sym} 820 350 0 1 {name=l_M1_S lab=vss}
C {lab_pin.sym} 820 320 0 1 {name=l_M1_B lab=vss}
T {0.43 mA, 6 times the vtail_lo reference: T4 resonates at the LO, so this sets about 0.18 V at the quad bases} 740 370 0 0 0.15 0.15 {}
