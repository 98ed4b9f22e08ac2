v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=code5}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=code4}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=code3}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=code2}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=code1}
C {ipin.sym} -300 0 0 0 {name=p6 lab=code0}
C {iopin.sym} -300 40 0 0 {name=p7 lab=bbp}
C {iopin.sym} -300 80 0 0 {name=p8 lab=bbn}
C {ipin.sym} -300 120 0 0 {name=p9 lab=vbp}
C {iopin.sym} -300 160 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p11 lab=vss}
T {Bit 5} 200 -50 0 0 0.3 0.3 {}
T {A set bit steers its current to bbp, so a higher code raises bbp - bbn.} 200 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=M50 model=sg13_lv_pmos spiceprefix=X w=1280u l=1u ng=256 m=1 as=244.7p ad=243.2p ps=1387.88u pd=1377.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 30 0 1 {name=l_M50_S lab=vdd}
C {lab_pin.sym} 180 60 0 0 {name=l_M50_G lab=vbp}
C {lab_pin.sym} 220 90 0 1 {name=l_M50_D lab=src5}
C {lab_pin.sym} 220 60 0 1 {name=l_M50_B lab=vdd}
T {32 units of I_u, weak inversion for 0.12 V} 140 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 60 0 0 {name=M51 model=sg13_lv_pmos spiceprefix=X w=48u l=0.13u ng=4 m=1 as=12.72p ad=9.12p ps=74.12u pd=49.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 30 0 1 {name=l_M51_S lab=src5}
C {lab_pin.sym} 480 60 0 0 {name=l_M51_G lab=code5_n}
C {lab_pin.sym} 520 90 0 1 {name=l_M51_D lab=bbp}
C {lab_pin.sym} 520 60 0 1 {name=l_M51_B lab=vdd}
T {switch to bbp, on when bit set} 440 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 60 0 0 {name=M52 model=sg13_lv_pmos spiceprefix=X w=48u l=0.13u ng=4 m=1 as=12.72p ad=9.12p ps=74.12u pd=49.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 30 0 1 {name=l_M52_S lab=src5}
C {lab_pin.sym} 780 60 0 0 {name=l_M52_G lab=code5}
C {lab_pin.sym} 820 90 0 1 {name=l_M52_D lab=bbn}
C {lab_pin.sym} 820 60 0 1 {name=l_M52_B lab=vdd}
T {switch to bbn, on when bit clear} 740 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 60 0 0 {name=M53 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 30 0 1 {name=l_M53_S lab=vdd}
C {lab_pin.sym} 1080 60 0 0 {name=l_M53_G lab=code5}
C {lab_pin.sym} 1120 90 0 1 {name=l_M53_D lab=code5_n}
C {lab_pin.sym} 1120 60 0 1 {name=l_M53_B lab=vdd}
T {inverter, scaled to its switch gate} 1040 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 60 0 0 {name=M54 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 30 0 1 {name=l_M54_D lab=code5_n}
C {lab_pin.sym} 1380 60 0 0 {name=l_M54_G lab=code5}
C {lab_pin.sym} 1420 90 0 1 {name=l_M54_S lab=vss}
C {lab_pin.sym} 1420 60 0 1 {name=l_M54_B lab=vss}
T {inverter, scaled to its switch gate} 1340 110 0 0 0.15 0.15 {}
T {Bit 4} 200 210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=M40 model=sg13_lv_pmos spiceprefix=X w=640u l=1u ng=128 m=1 as=123.1p ad=121.6p ps=699.24u pd=688.64u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 290 0 1 {name=l_M40_S lab=vdd}
C {lab_pin.sym} 180 320 0 0 {name=l_M40_G lab=vbp}
C {lab_pin.sym} 220 350 0 1 {name=l_M40_D lab=src4}
C {lab_pin.sym} 220 320 0 1 {name=l_M40_B lab=vdd}
T {16 units of I_u, weak inversion for 0.12 V} 140 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 320 0 0 {name=M41 model=sg13_lv_pmos spiceprefix=X w=24u l=0.13u ng=2 m=1 as=8.16p ad=4.56p ps=49.36u pd=24.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 290 0 1 {name=l_M41_S lab=src4}
C {lab_pin.sym} 480 320 0 0 {name=l_M41_G lab=code4_n}
C {lab_pin.sym} 520 350 0 1 {name=l_M41_D lab=bbp}
C {lab_pin.sym} 520 320 0 1 {name=l_M41_B lab=vdd}
T {switch to bbp, on when bit set} 440 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=M42 model=sg13_lv_pmos spiceprefix=X w=24u l=0.13u ng=2 m=1 as=8.16p ad=4.56p ps=49.36u pd=24.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 290 0 1 {name=l_M42_S lab=src4}
C {lab_pin.sym} 780 320 0 0 {name=l_M42_G lab=code4}
C {lab_pin.sym} 820 350 0 1 {name=l_M42_D lab=bbn}
C {lab_pin.sym} 820 320 0 1 {name=l_M42_B lab=vdd}
T {switch to bbn, on when bit clear} 740 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 320 0 0 {name=M43 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 290 0 1 {name=l_M43_S lab=vdd}
C {lab_pin.sym} 1080 320 0 0 {name=l_M43_G lab=code4}
C {lab_pin.sym} 1120 350 0 1 {name=l_M43_D lab=code4_n}
C {lab_pin.sym} 1120 320 0 1 {name=l_M43_B lab=vdd}
T {inverter, scaled to its switch gate} 1040 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=M44 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 290 0 1 {name=l_M44_D lab=code4_n}
C {lab_pin.sym} 1380 320 0 0 {name=l_M44_G lab=code4}
C {lab_pin.sym} 1420 350 0 1 {name=l_M44_S lab=vss}
C {lab_pin.sym} 1420 320 0 1 {name=l_M44_B lab=vss}
T {inverter, scaled to its switch gate} 1340 370 0 0 0.15 0.15 {}
T {Bit 3} 200 470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 580 0 0 {name=M30 model=sg13_lv_pmos spiceprefix=X w=320u l=1u ng=64 m=1 as=62.3p ad=60.8p ps=354.92u pd=344.32u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 550 0 1 {name=l_M30_S lab=vdd}
C {lab_pin.sym} 180 580 0 0 {name=l_M30_G lab=vbp}
C {lab_pin.sym} 220 610 0 1 {name=l_M30_D lab=src3}
C {lab_pin.sym} 220 580 0 1 {name=l_M30_B lab=vdd}
T {8 units of I_u, weak inversion for 0.12 V} 140 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 580 0 0 {name=M31 model=sg13_lv_pmos spiceprefix=X w=12u l=0.13u ng=1 m=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 550 0 1 {name=l_M31_S lab=src3}
C {lab_pin.sym} 480 580 0 0 {name=l_M31_G lab=code3_n}
C {lab_pin.sym} 520 610 0 1 {name=l_M31_D lab=bbp}
C {lab_pin.sym} 520 580 0 1 {name=l_M31_B lab=vdd}
T {switch to bbp, on when bit set} 440 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 580 0 0 {name=M32 model=sg13_lv_pmos spiceprefix=X w=12u l=0.13u ng=1 m=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 550 0 1 {name=l_M32_S lab=src3}
C {lab_pin.sym} 780 580 0 0 {name=l_M32_G lab=code3}
C {lab_pin.sym} 820 610 0 1 {name=l_M32_D lab=bbn}
C {lab_pin.sym} 820 580 0 1 {name=l_M32_B lab=vdd}
T {switch to bbn, on when bit clear} 740 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 580 0 0 {name=M33 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 550 0 1 {name=l_M33_S lab=vdd}
C {lab_pin.sym} 1080 580 0 0 {name=l_M33_G lab=code3}
C {lab_pin.sym} 1120 610 0 1 {name=l_M33_D lab=code3_n}
C {lab_pin.sym} 1120 580 0 1 {name=l_M33_B lab=vdd}
T {inverter, scaled to its switch gate} 1040 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 580 0 0 {name=M34 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 550 0 1 {name=l_M34_D lab=code3_n}
C {lab_pin.sym} 1380 580 0 0 {name=l_M34_G lab=code3}
C {lab_pin.sym} 1420 610 0 1 {name=l_M34_S lab=vss}
C {lab_pin.sym} 1420 580 0 1 {name=l_M34_B lab=vss}
T {inverter, scaled to its switch gate} 1340 630 0 0 0.15 0.15 {}
T {Bit 2} 200 730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 840 0 0 {name=M20 model=sg13_lv_pmos spiceprefix=X w=160u l=1u ng=32 m=1 as=31.9p ad=30.4p ps=182.76u pd=172.16u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 810 0 1 {name=l_M20_S lab=vdd}
C {lab_pin.sym} 180 840 0 0 {name=l_M20_G lab=vbp}
C {lab_pin.sym} 220 870 0 1 {name=l_M20_D lab=src2}
C {lab_pin.sym} 220 840 0 1 {name=l_M20_B lab=vdd}
T {4 units of I_u, weak inversion for 0.12 V} 140 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 840 0 0 {name=M21 model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 810 0 1 {name=l_M21_S lab=src2}
C {lab_pin.sym} 480 840 0 0 {name=l_M21_G lab=code2_n}
C {lab_pin.sym} 520 870 0 1 {name=l_M21_D lab=bbp}
C {lab_pin.sym} 520 840 0 1 {name=l_M21_B lab=vdd}
T {switch to bbp, on when bit set} 440 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 840 0 0 {name=M22 model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 810 0 1 {name=l_M22_S lab=src2}
C {lab_pin.sym} 780 840 0 0 {name=l_M22_G lab=code2}
C {lab_pin.sym} 820 870 0 1 {name=l_M22_D lab=bbn}
C {lab_pin.sym} 820 840 0 1 {name=l_M22_B lab=vdd}
T {switch to bbn, on when bit clear} 740 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 840 0 0 {name=M23 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 810 0 1 {name=l_M23_S lab=vdd}
C {lab_pin.sym} 1080 840 0 0 {name=l_M23_G lab=code2}
C {lab_pin.sym} 1120 870 0 1 {name=l_M23_D lab=code2_n}
C {lab_pin.sym} 1120 840 0 1 {name=l_M23_B lab=vdd}
T {inverter, scaled to its switch gate} 1040 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 840 0 0 {name=M24 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 810 0 1 {name=l_M24_D lab=code2_n}
C {lab_pin.sym} 1380 840 0 0 {name=l_M24_G lab=code2}
C {lab_pin.sym} 1420 870 0 1 {name=l_M24_S lab=vss}
C {lab_pin.sym} 1420 840 0 1 {name=l_M24_B lab=vss}
T {inverter, scaled to its switch gate} 1340 890 0 0 0.15 0.15 {}
T {Bit 1} 200 990 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=M10 model=sg13_lv_pmos spiceprefix=X w=80u l=1u ng=16 m=1 as=16.7p ad=15.2p ps=96.68u pd=86.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1070 0 1 {name=l_M10_S lab=vdd}
C {lab_pin.sym} 180 1100 0 0 {name=l_M10_G lab=vbp}
C {lab_pin.sym} 220 1130 0 1 {name=l_M10_D lab=src1}
C {lab_pin.sym} 220 1100 0 1 {name=l_M10_B lab=vdd}
T {2 units of I_u, weak inversion for 0.12 V} 140 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1100 0 0 {name=M11 model=sg13_lv_pmos spiceprefix=X w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 1070 0 1 {name=l_M11_S lab=src1}
C {lab_pin.sym} 480 1100 0 0 {name=l_M11_G lab=code1_n}
C {lab_pin.sym} 520 1130 0 1 {name=l_M11_D lab=bbp}
C {lab_pin.sym} 520 1100 0 1 {name=l_M11_B lab=vdd}
T {switch to bbp, on when bit set} 440 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=M12 model=sg13_lv_pmos spiceprefix=X w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1070 0 1 {name=l_M12_S lab=src1}
C {lab_pin.sym} 780 1100 0 0 {name=l_M12_G lab=code1}
C {lab_pin.sym} 820 1130 0 1 {name=l_M12_D lab=bbn}
C {lab_pin.sym} 820 1100 0 1 {name=l_M12_B lab=vdd}
T {switch to bbn, on when bit clear} 740 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1100 0 0 {name=M13 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 1070 0 1 {name=l_M13_S lab=vdd}
C {lab_pin.sym} 1080 1100 0 0 {name=l_M13_G lab=code1}
C {lab_pin.sym} 1120 1130 0 1 {name=l_M13_D lab=code1_n}
C {lab_pin.sym} 1120 1100 0 1 {name=l_M13_B lab=vdd}
T {inverter, scaled to its switch gate} 1040 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1100 0 0 {name=M14 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1070 0 1 {name=l_M14_D lab=code1_n}
C {lab_pin.sym} 1380 1100 0 0 {name=l_M14_G lab=code1}
C {lab_pin.sym} 1420 1130 0 1 {name=l_M14_S lab=vss}
C {lab_pin.sym} 1420 1100 0 1 {name=l_M14_B lab=vss}
T {inverter, scaled to its switch gate} 1340 1150 0 0 0.15 0.15 {}
T {Bit 0} 200 1250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1360 0 0 {name=M00 model=sg13_lv_pmos spiceprefix=X w=40u l=1u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1330 0 1 {name=l_M00_S lab=vdd}
C {lab_pin.sym} 180 1360 0 0 {name=l_M00_G lab=vbp}
C {lab_pin.sym} 220 1390 0 1 {name=l_M00_D lab=src0}
C {lab_pin.sym} 220 1360 0 1 {name=l_M00_B lab=vdd}
T {1 unit of I_u, weak inversion for 0.12 V} 140 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1360 0 0 {name=M01 model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 1330 0 1 {name=l_M01_S lab=src0}
C {lab_pin.sym} 480 1360 0 0 {name=l_M01_G lab=code0_n}
C {lab_pin.sym} 520 1390 0 1 {name=l_M01_D lab=bbp}
C {lab_pin.sym} 520 1360 0 1 {name=l_M01_B lab=vdd}
T {switch to bbp, on when bit set} 440 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1360 0 0 {name=M02 model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1330 0 1 {name=l_M02_S lab=src0}
C {lab_pin.sym} 780 1360 0 0 {name=l_M02_G lab=code0}
C {lab_pin.sym} 820 1390 0 1 {name=l_M02_D lab=bbn}
C {lab_pin.sym} 820 1360 0 1 {name=l_M02_B lab=vdd}
T {switch to bbn, on when bit clear} 740 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1360 0 0 {name=M03 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 1330 0 1 {name=l_M03_S lab=vdd}
C {lab_pin.sym} 1080 1360 0 0 {name=l_M03_G lab=code0}
C {lab_pin.sym} 1120 1390 0 1 {name=l_M03_D lab=code0_n}
C {lab_pin.sym} 1120 1360 0 1 {name=l_M03_B lab=vdd}
T {inverter, scaled to its switch gate} 1040 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1360 0 0 {name=M04 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1330 0 1 {name=l_M04_D lab=code0_n}
C {lab_pin.sym} 1380 1360 0 0 {name=l_M04_G lab=code0}
C {lab_pin.sym} 1420 1390 0 1 {name=l_M04_S lab=vss}
C {lab_pin.sym} 1420 1360 0 1 {name=l_M04_B lab=vss}
T {inverter, scaled to its switch gate} 1340 1410 0 0 0.15 0.15 {}
T {Wire loads} 200 1510 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 200 1620 0 0 {name=C1 model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 200 1590 0 1 {name=l_C1_c0 lab=bbp}
C {lab_pin.sym} 200 1650 0 1 {name=l_C1_c1 lab=vss}
T {switch drains to the load} 140 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 500 1620 0 0 {name=C2 model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 500 1590 0 1 {name=l_C2_c0 lab=bbn}
C {lab_pin.sym} 500 1650 0 1 {name=l_C2_c1 lab=vss}
T {switch drains to the load} 440 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 1620 0 0 {name=C3 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 800 1590 0 1 {name=l_C3_c0 lab=vbp}
C {lab_pin.sym} 800 1650 0 1 {name=l_C3_c1 lab=vdd}
T {gate line across the unit array} 740 1670 0 0 0.15 0.15 {}
