v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -300 -200 0 0 {name=p1 lab=bias1}
C {opin.sym} -300 -160 0 0 {name=p2 lab=bias2}
C {opin.sym} -300 -120 0 0 {name=p3 lab=bias_gm}
C {opin.sym} -300 -80 0 0 {name=p4 lab=vtail_lo}
C {opin.sym} -300 -40 0 0 {name=p5 lab=vtail_q}
C {opin.sym} -300 0 0 0 {name=p6 lab=vbp}
C {iopin.sym} -300 40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 80 0 0 {name=p8 lab=vss}
T {PTAT cell, VT ln(8) / R1} 200 -50 0 0 0.3 0.3 {}
T {The bias PMOS use L = 0.5 um to keep the gate lines light, because their load sets the start-up time.} 200 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=M1 model=sg13_lv_pmos spiceprefix=X w=40u l=0.5u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 30 0 1 {name=l_M1_S lab=vdd}
C {lab_pin.sym} 180 60 0 0 {name=l_M1_G lab=ptat_gate}
C {lab_pin.sym} 220 90 0 1 {name=l_M1_D lab=ptat_gate}
C {lab_pin.sym} 220 60 0 1 {name=l_M1_B lab=vdd}
T {4 units, 50 uA} 140 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 60 0 0 {name=M2 model=sg13_lv_pmos spiceprefix=X w=40u l=0.5u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 30 0 1 {name=l_M2_S lab=vdd}
C {lab_pin.sym} 480 60 0 0 {name=l_M2_G lab=ptat_gate}
C {lab_pin.sym} 520 90 0 1 {name=l_M2_D lab=ptat_base}
C {lab_pin.sym} 520 60 0 1 {name=l_M2_B lab=vdd}
T {4 units, 50 uA} 440 110 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 800 60 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 30 0 1 {name=l_Q1_C lab=ptat_base}
C {lab_pin.sym} 780 60 0 0 {name=l_Q1_B lab=ptat_base}
C {lab_pin.sym} 820 90 0 1 {name=l_Q1_E lab=vss}
C {lab_pin.sym} 820 60 0 1 {name=l_Q1_S lab=vss}
T {unit emitter} 740 110 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1100 60 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 30 0 1 {name=l_Q2_C lab=ptat_gate}
C {lab_pin.sym} 1080 60 0 0 {name=l_Q2_B lab=ptat_base}
C {lab_pin.sym} 1120 90 0 1 {name=l_Q2_E lab=ptat_emit}
C {lab_pin.sym} 1120 60 0 1 {name=l_Q2_S lab=vss}
T {eight times Q1 (1 of 8)} 1040 110 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1400 60 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 30 0 1 {name=l_Q3_C lab=ptat_gate}
C {lab_pin.sym} 1380 60 0 0 {name=l_Q3_B lab=ptat_base}
C {lab_pin.sym} 1420 90 0 1 {name=l_Q3_E lab=ptat_emit}
C {lab_pin.sym} 1420 60 0 1 {name=l_Q3_S lab=vss}
T {eight times Q1 (2 of 8)} 1340 110 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1700 60 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1720 30 0 1 {name=l_Q4_C lab=ptat_gate}
C {lab_pin.sym} 1680 60 0 0 {name=l_Q4_B lab=ptat_base}
C {lab_pin.sym} 1720 90 0 1 {name=l_Q4_E lab=ptat_emit}
C {lab_pin.sym} 1720 60 0 1 {name=l_Q4_S lab=vss}
T {eight times Q1 (3 of 8)} 1640 110 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 320 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 290 0 1 {name=l_Q5_C lab=ptat_gate}
C {lab_pin.sym} 180 320 0 0 {name=l_Q5_B lab=ptat_base}
C {lab_pin.sym} 220 350 0 1 {name=l_Q5_E lab=ptat_emit}
C {lab_pin.sym} 220 320 0 1 {name=l_Q5_S lab=vss}
T {eight times Q1 (4 of 8)} 140 370 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 500 320 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 290 0 1 {name=l_Q6_C lab=ptat_gate}
C {lab_pin.sym} 480 320 0 0 {name=l_Q6_B lab=ptat_base}
C {lab_pin.sym} 520 350 0 1 {name=l_Q6_E lab=ptat_emit}
C {lab_pin.sym} 520 320 0 1 {name=l_Q6_S lab=vss}
T {eight times Q1 (5 of 8)} 440 370 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 800 320 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 290 0 1 {name=l_Q7_C lab=ptat_gate}
C {lab_pin.sym} 780 320 0 0 {name=l_Q7_B lab=ptat_base}
C {lab_pin.sym} 820 350 0 1 {name=l_Q7_E lab=ptat_emit}
C {lab_pin.sym} 820 320 0 1 {name=l_Q7_S lab=vss}
T {eight times Q1 (6 of 8)} 740 370 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1100 320 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 290 0 1 {name=l_Q8_C lab=ptat_gate}
C {lab_pin.sym} 1080 320 0 0 {name=l_Q8_B lab=ptat_base}
C {lab_pin.sym} 1120 350 0 1 {name=l_Q8_E lab=ptat_emit}
C {lab_pin.sym} 1120 320 0 1 {name=l_Q8_S lab=vss}
T {eight times Q1 (7 of 8)} 1040 370 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1400 320 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 290 0 1 {name=l_Q9_C lab=ptat_gate}
C {lab_pin.sym} 1380 320 0 0 {name=l_Q9_B lab=ptat_base}
C {lab_pin.sym} 1420 350 0 1 {name=l_Q9_E lab=ptat_emit}
C {lab_pin.sym} 1420 320 0 1 {name=l_Q9_S lab=vss}
T {eight times Q1 (8 of 8)} 1340 370 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1700 320 0 0 {name=R1 model=rppd spiceprefix=X w=2u l=8.21u m=1 b=0 body=vss}
C {lab_pin.sym} 1700 290 0 1 {name=l_R1_P lab=ptat_emit}
C {lab_pin.sym} 1700 350 0 1 {name=l_R1_M lab=vss}
T {1099 ohm, 50 uA at 27 C} 1640 370 0 0 0.15 0.15 {}
T {PTAT start-up} 200 470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 580 0 0 {name=M3 model=sg13_lv_pmos spiceprefix=X w=5u l=0.5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 550 0 1 {name=l_M3_S lab=vdd}
C {lab_pin.sym} 180 580 0 0 {name=l_M3_G lab=ptat_gate}
C {lab_pin.sym} 220 610 0 1 {name=l_M3_D lab=ptat_sense}
C {lab_pin.sym} 220 580 0 1 {name=l_M3_B lab=vdd}
T {senses the loop current, about 6 uA} 140 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 580 0 0 {name=M4 model=sg13_lv_nmos spiceprefix=X w=0.3u l=20u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 550 0 1 {name=l_M4_D lab=ptat_sense}
C {lab_pin.sym} 480 580 0 0 {name=l_M4_G lab=vdd}
C {lab_pin.sym} 520 610 0 1 {name=l_M4_S lab=vss}
C {lab_pin.sym} 520 580 0 1 {name=l_M4_B lab=vss}
T {weak pull-down, about 2.4 uA} 440 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 580 0 0 {name=M5 model=sg13_lv_pmos spiceprefix=X w=10u l=0.5u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 550 0 1 {name=l_M5_S lab=vdd}
C {lab_pin.sym} 780 580 0 0 {name=l_M5_G lab=ptat_sense}
C {lab_pin.sym} 820 610 0 1 {name=l_M5_D lab=ptat_base}
C {lab_pin.sym} 820 580 0 1 {name=l_M5_B lab=vdd}
T {kick into the Q1 to Q9 bases until M3 conducts} 740 630 0 0 0.15 0.15 {}
T {Vbe/R cell, Vbe(Q10) / R2} 200 730 0 0 0.3 0.3 {}
T {M8 takes its gate from the PTAT cell. A copy of M6 there would close a positive loop with a gain above one.} 200 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 840 0 0 {name=M6 model=sg13_lv_pmos spiceprefix=X w=40u l=0.5u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 810 0 1 {name=l_M6_S lab=vdd}
C {lab_pin.sym} 180 840 0 0 {name=l_M6_G lab=vbe_gate}
C {lab_pin.sym} 220 870 0 1 {name=l_M6_D lab=vbe_gate}
C {lab_pin.sym} 220 840 0 1 {name=l_M6_B lab=vdd}
T {4 units} 140 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 840 0 0 {name=M7 model=sg13_lv_pmos spiceprefix=X w=40u l=0.5u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 810 0 1 {name=l_M7_S lab=vdd}
C {lab_pin.sym} 480 840 0 0 {name=l_M7_G lab=vbe_gate}
C {lab_pin.sym} 520 870 0 1 {name=l_M7_D lab=vbe_res}
C {lab_pin.sym} 520 840 0 1 {name=l_M7_B lab=vdd}
T {4 units into R2 and the Q10 base} 440 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 840 0 0 {name=M8 model=sg13_lv_pmos spiceprefix=X w=80u l=0.5u ng=16 m=1 as=16.7p ad=15.2p ps=96.68u pd=86.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 810 0 1 {name=l_M8_S lab=vdd}
C {lab_pin.sym} 780 840 0 0 {name=l_M8_G lab=ptat_gate}
C {lab_pin.sym} 820 870 0 1 {name=l_M8_D lab=vbe_coll}
C {lab_pin.sym} 820 840 0 1 {name=l_M8_B lab=vdd}
T {8 PTAT units, Q11 plus Q10, fed from the PTAT gate} 740 890 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1100 840 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 810 0 1 {name=l_Q10_C lab=vbe_coll}
C {lab_pin.sym} 1080 840 0 0 {name=l_Q10_B lab=vbe_res}
C {lab_pin.sym} 1120 870 0 1 {name=l_Q10_E lab=vss}
C {lab_pin.sym} 1120 840 0 1 {name=l_Q10_S lab=vss}
T {senses Vbe across R2} 1040 890 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1400 840 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 810 0 1 {name=l_Q11_C lab=vbe_coll}
C {lab_pin.sym} 1380 840 0 0 {name=l_Q11_B lab=vbe_coll}
C {lab_pin.sym} 1420 870 0 1 {name=l_Q11_E lab=vss}
C {lab_pin.sym} 1420 840 0 1 {name=l_Q11_S lab=vss}
T {mirror input} 1340 890 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1700 840 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1720 810 0 1 {name=l_Q12_C lab=vbe_gate}
C {lab_pin.sym} 1680 840 0 0 {name=l_Q12_B lab=vbe_coll}
C {lab_pin.sym} 1720 870 0 1 {name=l_Q12_E lab=vss}
C {lab_pin.sym} 1720 840 0 1 {name=l_Q12_S lab=vss}
T {mirror output to M6} 1640 890 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 1100 0 0 {name=R2 model=rppd spiceprefix=X w=1u l=52.7u m=1 b=0 body=vss}
C {lab_pin.sym} 200 1070 0 1 {name=l_R2_P lab=vbe_res}
C {lab_pin.sym} 200 1130 0 1 {name=l_R2_M lab=vss}
T {13.7 kohm, 57 uA at 27 C} 140 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 1100 0 0 {name=C1 model=cap_cmim spiceprefix=X w=58u l=58u m=1}
C {lab_pin.sym} 500 1070 0 1 {name=l_C1_c0 lab=vbe_res}
C {lab_pin.sym} 500 1130 0 1 {name=l_C1_c1 lab=vss}
T {about 5 pF, dominant pole of the loop} 440 1150 0 0 0.15 0.15 {}
T {Vbe/R start-up} 200 1250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1360 0 0 {name=M9 model=sg13_lv_pmos spiceprefix=X w=5u l=0.5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1330 0 1 {name=l_M9_S lab=vdd}
C {lab_pin.sym} 180 1360 0 0 {name=l_M9_G lab=vbe_gate}
C {lab_pin.sym} 220 1390 0 1 {name=l_M9_D lab=vbe_sense}
C {lab_pin.sym} 220 1360 0 1 {name=l_M9_B lab=vdd}
T {senses the loop current, about 7 uA} 140 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1360 0 0 {name=M10 model=sg13_lv_nmos spiceprefix=X w=0.3u l=20u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 1330 0 1 {name=l_M10_D lab=vbe_sense}
C {lab_pin.sym} 480 1360 0 0 {name=l_M10_G lab=vdd}
C {lab_pin.sym} 520 1390 0 1 {name=l_M10_S lab=vss}
C {lab_pin.sym} 520 1360 0 1 {name=l_M10_B lab=vss}
T {weak pull-down, about 2.4 uA} 440 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1360 0 0 {name=M11 model=sg13_lv_pmos spiceprefix=X w=10u l=0.5u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1330 0 1 {name=l_M11_S lab=vdd}
C {lab_pin.sym} 780 1360 0 0 {name=l_M11_G lab=vbe_sense}
C {lab_pin.sym} 820 1390 0 1 {name=l_M11_D lab=vbe_coll}
C {lab_pin.sym} 820 1360 0 1 {name=l_M11_B lab=vdd}
T {kick into Q11 and Q12 until M9 conducts} 740 1410 0 0 0.15 0.15 {}
T {Replicas, PTAT 0.5 mA each} 200 1510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1620 0 0 {name=M12 model=sg13_lv_pmos spiceprefix=X w=400u l=0.5u ng=80 m=1 as=77.5p ad=76p ps=441u pd=430.4u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1590 0 1 {name=l_M12_S lab=vdd}
C {lab_pin.sym} 180 1620 0 0 {name=l_M12_G lab=ptat_gate}
C {lab_pin.sym} 220 1650 0 1 {name=l_M12_D lab=bias1}
C {lab_pin.sym} 220 1620 0 1 {name=l_M12_B lab=vdd}
T {40 units, ten times the cell} 140 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 500 1620 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 1590 0 1 {name=l_Q13_C lab=bias1}
C {lab_pin.sym} 480 1620 0 0 {name=l_Q13_B lab=bias1}
C {lab_pin.sym} 520 1650 0 1 {name=l_Q13_E lab=vss}
C {lab_pin.sym} 520 1620 0 1 {name=l_Q13_S lab=vss}
T {replica of one emitter} 440 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1620 0 0 {name=M13 model=sg13_lv_pmos spiceprefix=X w=400u l=0.5u ng=80 m=1 as=77.5p ad=76p ps=441u pd=430.4u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1590 0 1 {name=l_M13_S lab=vdd}
C {lab_pin.sym} 780 1620 0 0 {name=l_M13_G lab=ptat_gate}
C {lab_pin.sym} 820 1650 0 1 {name=l_M13_D lab=bias2}
C {lab_pin.sym} 820 1620 0 1 {name=l_M13_B lab=vdd}
T {40 units, ten times the cell} 740 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1100 1620 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 1590 0 1 {name=l_Q14_C lab=bias2}
C {lab_pin.sym} 1080 1620 0 0 {name=l_Q14_B lab=bias2}
C {lab_pin.sym} 1120 1650 0 1 {name=l_Q14_E lab=vss}
C {lab_pin.sym} 1120 1620 0 1 {name=l_Q14_S lab=vss}
T {replica of one emitter} 1040 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1620 0 0 {name=M14 model=sg13_lv_pmos spiceprefix=X w=400u l=0.5u ng=80 m=1 as=77.5p ad=76p ps=441u pd=430.4u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1590 0 1 {name=l_M14_S lab=vdd}
C {lab_pin.sym} 1380 1620 0 0 {name=l_M14_G lab=ptat_gate}
C {lab_pin.sym} 1420 1650 0 1 {name=l_M14_D lab=bias_gm}
C {lab_pin.sym} 1420 1620 0 1 {name=l_M14_B lab=vdd}
T {40 units, ten times the cell} 1340 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1700 1620 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1720 1590 0 1 {name=l_Q15_C lab=bias_gm}
C {lab_pin.sym} 1680 1620 0 0 {name=l_Q15_B lab=bias_gm}
C {lab_pin.sym} 1720 1650 0 1 {name=l_Q15_E lab=vss}
C {lab_pin.sym} 1720 1620 0 1 {name=l_Q15_S lab=vss}
T {replica of one emitter} 1640 1670 0 0 0.15 0.15 {}
T {Temperature-flat references} 200 1770 0 0 0.3 0.3 {}
T {Each reference sums one PTAT unit and four Vbe/R units, which holds the load drop flat from -20 to 85 C.} 200 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1880 0 0 {name=M15 model=sg13_lv_pmos spiceprefix=X w=10u l=0.5u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1850 0 1 {name=l_M15_S lab=vdd}
C {lab_pin.sym} 180 1880 0 0 {name=l_M15_G lab=ptat_gate}
C {lab_pin.sym} 220 1910 0 1 {name=l_M15_D lab=vtail_q}
C {lab_pin.sym} 220 1880 0 1 {name=l_M15_B lab=vdd}
T {PTAT share, one unit} 140 1930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1880 0 0 {name=M16 model=sg13_lv_pmos spiceprefix=X w=40u l=0.5u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 1850 0 1 {name=l_M16_S lab=vdd}
C {lab_pin.sym} 480 1880 0 0 {name=l_M16_G lab=vbe_gate}
C {lab_pin.sym} 520 1910 0 1 {name=l_M16_D lab=vtail_q}
C {lab_pin.sym} 520 1880 0 1 {name=l_M16_B lab=vdd}
T {Vbe/R share, four units} 440 1930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1880 0 0 {name=M17 model=sg13_lv_nmos spiceprefix=X w=8u l=1u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1850 0 1 {name=l_M17_D lab=vtail_q}
C {lab_pin.sym} 780 1880 0 0 {name=l_M17_G lab=vtail_q}
C {lab_pin.sym} 820 1910 0 1 {name=l_M17_S lab=vss}
C {lab_pin.sym} 820 1880 0 1 {name=l_M17_B lab=vss}
T {tail reference, two 4 um fingers} 740 1930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1880 0 0 {name=M18 model=sg13_lv_pmos spiceprefix=X w=10u l=0.5u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 1850 0 1 {name=l_M18_S lab=vdd}
C {lab_pin.sym} 1080 1880 0 0 {name=l_M18_G lab=ptat_gate}
C {lab_pin.sym} 1120 1910 0 1 {name=l_M18_D lab=vtail_lo}
C {lab_pin.sym} 1120 1880 0 1 {name=l_M18_B lab=vdd}
T {PTAT share, one unit} 1040 1930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1880 0 0 {name=M19 model=sg13_lv_pmos spiceprefix=X w=40u l=0.5u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1850 0 1 {name=l_M19_S lab=vdd}
C {lab_pin.sym} 1380 1880 0 0 {name=l_M19_G lab=vbe_gate}
C {lab_pin.sym} 1420 1910 0 1 {name=l_M19_D lab=vtail_lo}
C {lab_pin.sym} 1420 1880 0 1 {name=l_M19_B lab=vdd}
T {Vbe/R share, four units} 1340 1930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1880 0 0 {name=M20 model=sg13_lv_nmos spiceprefix=X w=8u l=1u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 1850 0 1 {name=l_M20_D lab=vtail_lo}
C {lab_pin.sym} 1680 1880 0 0 {name=l_M20_G lab=vtail_lo}
C {lab_pin.sym} 1720 1910 0 1 {name=l_M20_S lab=vss}
C {lab_pin.sym} 1720 1880 0 1 {name=l_M20_B lab=vss}
T {tail reference, two 4 um fingers} 1640 1930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2140 0 0 {name=M21 model=sg13_lv_nmos spiceprefix=X w=20u l=1u ng=5 m=1 as=4.4p ad=4.4p ps=26.2u pd=26.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 2110 0 1 {name=l_M21_D lab=vbp}
C {lab_pin.sym} 180 2140 0 0 {name=l_M21_G lab=vtail_q}
C {lab_pin.sym} 220 2170 0 1 {name=l_M21_S lab=vss}
C {lab_pin.sym} 220 2140 0 1 {name=l_M21_B lab=vss}
T {5 fingers of the vtail_q reference} 140 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2140 0 0 {name=M22 model=sg13_lv_pmos spiceprefix=X w=960u l=1u ng=192 m=1 as=183.9p ad=182.4p ps=1043.56u pd=1032.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 2110 0 1 {name=l_M22_S lab=vdd}
C {lab_pin.sym} 480 2140 0 0 {name=l_M22_G lab=vbp}
C {lab_pin.sym} 520 2170 0 1 {name=l_M22_D lab=vbp}
C {lab_pin.sym} 520 2140 0 1 {name=l_M22_B lab=vdd}
T {24 DAC units, I_u near 7.7 uA} 440 2190 0 0 0.15 0.15 {}
T {Wire loads} 200 2290 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 200 2400 0 0 {name=C10 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 200 2370 0 1 {name=l_C10_c0 lab=ptat_gate}
C {lab_pin.sym} 200 2430 0 1 {name=l_C10_c1 lab=vdd}
T {gate line to the mirrors} 140 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 500 2400 0 0 {name=C11 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 500 2370 0 1 {name=l_C11_c0 lab=vbe_gate}
C {lab_pin.sym} 500 2430 0 1 {name=l_C11_c1 lab=vdd}
T {gate line to the mirrors} 440 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 2400 0 0 {name=C12 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 800 2370 0 1 {name=l_C12_c0 lab=ptat_base}
C {lab_pin.sym} 800 2430 0 1 {name=l_C12_c1 lab=vss}
T {local} 740 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 2400 0 0 {name=C13 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 1100 2370 0 1 {name=l_C13_c0 lab=vbe_res}
C {lab_pin.sym} 1100 2430 0 1 {name=l_C13_c1 lab=vss}
T {local} 1040 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1400 2400 0 0 {name=C14 model=cparasitic spiceprefix=X C=30f}
C {lab_pin.sym} 1400 2370 0 1 {name=l_C14_c0 lab=bias1}
C {lab_pin.sym} 1400 2430 0 1 {name=l_C14_c1 lab=vss}
T {route to the LNA} 1340 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1700 2400 0 0 {name=C15 model=cparasitic spiceprefix=X C=30f}
C {lab_pin.sym} 1700 2370 0 1 {name=l_C15_c0 lab=bias2}
C {lab_pin.sym} 1700 2430 0 1 {name=l_C15_c1 lab=vss}
T {route to the LNA} 1640 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 2660 0 0 {name=C16 model=cparasitic spiceprefix=X C=30f}
C {lab_pin.sym} 200 2630 0 1 {name=l_C16_c0 lab=bias_gm}
C {lab_pin.sym} 200 2690 0 1 {name=l_C16_c1 lab=vss}
T {route to the Gm stage} 140 2710 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 500 2660 0 0 {name=C17 model=cparasitic spiceprefix=X C=30f}
C {lab_pin.sym} 500 2630 0 1 {name=l_C17_c0 lab=vtail_q}
C {lab_pin.sym} 500 2690 0 1 {name=l_C17_c1 lab=vss}
T {route to the core} 440 2710 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 2660 0 0 {name=C18 model=cparasitic spiceprefix=X C=30f}
C {lab_pin.sym} 800 2630 0 1 {name=l_C18_c0 lab=vtail_lo}
C {lab_pin.sym} 800 2690 0 1 {name=l_C18_c1 lab=vss}
T {route to the core} 740 2710 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 2660 0 0 {name=C19 model=cparasitic spiceprefix=X C=30f}
C {lab_pin.sym} 1100 2630 0 1 {name=l_C19_c0 lab=vbp}
C {lab_pin.sym} 1100 2690 0 1 {name=l_C19_c1 lab=vdd}
T {route to the core} 1040 2710 0 0 0.15 0.15 {}
