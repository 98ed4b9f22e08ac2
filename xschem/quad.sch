v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=ep}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=en}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=tap}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=lop}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=lon}
C {opin.sym} -300 0 0 0 {name=p6 lab=bbp}
C {opin.sym} -300 40 0 0 {name=p7 lab=bbn}
C {ipin.sym} -300 80 0 0 {name=p8 lab=vtail}
C {iopin.sym} -300 120 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p10 lab=vss}
T {Switching quad} 200 -50 0 0 0.3 0.3 {}
T {The bases sit at VDD through the T4 centre tap, so the tail drain has VDD less one Vbe.} 200 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 60 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 30 0 1 {name=l_Q5_C lab=bbp}
C {lab_pin.sym} 180 60 0 0 {name=l_Q5_B lab=lop}
C {lab_pin.sym} 220 90 0 1 {name=l_Q5_E lab=ep}
C {lab_pin.sym} 220 60 0 1 {name=l_Q5_S lab=vss}
T {one emitter at 0.5 mA} 140 110 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 500 60 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 30 0 1 {name=l_Q6_C lab=bbn}
C {lab_pin.sym} 480 60 0 0 {name=l_Q6_B lab=lon}
C {lab_pin.sym} 520 90 0 1 {name=l_Q6_E lab=ep}
C {lab_pin.sym} 520 60 0 1 {name=l_Q6_S lab=vss}
T {one emitter at 0.5 mA} 440 110 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 800 60 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 30 0 1 {name=l_Q7_C lab=bbp}
C {lab_pin.sym} 780 60 0 0 {name=l_Q7_B lab=lon}
C {lab_pin.sym} 820 90 0 1 {name=l_Q7_E lab=en}
C {lab_pin.sym} 820 60 0 1 {name=l_Q7_S lab=vss}
T {one emitter at 0.5 mA} 740 110 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1100 60 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 30 0 1 {name=l_Q8_C lab=bbn}
C {lab_pin.sym} 1080 60 0 0 {name=l_Q8_B lab=lop}
C {lab_pin.sym} 1120 90 0 1 {name=l_Q8_E lab=en}
C {lab_pin.sym} 1120 60 0 1 {name=l_Q8_S lab=vss}
T {one emitter at 0.5 mA} 1040 110 0 0 0.15 0.15 {}
T {Loads and tail} 200 210 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 320 0 0 {name=R1 model=rppd spiceprefix=X w=4u l=4.355u m=1 b=0 body=vss}
C {lab_pin.sym} 200 290 0 1 {name=l_R1_P lab=vdd}
C {lab_pin.sym} 200 350 0 1 {name=l_R1_M lab=bbp}
T {R_L 300 ohm, drop 0.15 to 0.30 V at any code, l on the 5 nm grid} 140 370 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 320 0 0 {name=R2 model=rppd spiceprefix=X w=4u l=4.355u m=1 b=0 body=vss}
C {lab_pin.sym} 500 290 0 1 {name=l_R2_P lab=vdd}
C {lab_pin.sym} 500 350 0 1 {name=l_R2_M lab=bbn}
T {R_L 300 ohm, drop 0.15 to 0.30 V at any code, l on the 5 nm grid} 440 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=232u l=1u ng=58 m=1 as=45.28p ad=44.08p ps=262.64u pd=254.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 290 0 1 {name=l_M1_D lab=tap}
C {lab_pin.sym} 780 320 0 0 {name=l_M1_G lab=vtail}
C {lab_pin.sym} 820 350 0 1 {name=l_M1_S lab=vss}
C {lab_pin.sym} 820 320 0 1 {name=l_M1_B lab=vss}
T {2 mA, 29 times the vtail_q reference, long L against DIBL} 740 370 0 0 0.15 0.15 {}
