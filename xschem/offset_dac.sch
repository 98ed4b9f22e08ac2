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
T {Unit gate reference} 200 -670 0 0 0.3 0.3 {}
T {The units are degenerated, so vbp cannot bias them directly. MR1, fifteen units of the bias generator's 40u/1u reference, feeds a degenerated diode of sixteen units through MR2 and MR3. The ratio 15 to 16 takes out the channel-length modulation between MR1 and the units, which run at 0.1 to 0.2 V.} 200 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=MR1 model=sg13_lv_pmos spiceprefix=X w=600u l=1u ng=120 m=1 as=115.5p ad=114p ps=656.2u pd=645.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -590 0 1 {name=l_MR1_S lab=vdd}
C {lab_pin.sym} 180 -560 0 0 {name=l_MR1_G lab=vbp}
C {lab_pin.sym} 220 -530 0 1 {name=l_MR1_D lab=copy}
C {lab_pin.sym} 220 -560 0 1 {name=l_MR1_B lab=vdd}
T {15 units of the bias generator's 40u/1u reference} 140 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -560 0 0 {name=MR2 model=sg13_lv_nmos spiceprefix=X w=80u l=4u ng=16 m=1 as=16.7p ad=15.2p ps=96.68u pd=86.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -590 0 1 {name=l_MR2_D lab=copy}
C {lab_pin.sym} 480 -560 0 0 {name=l_MR2_G lab=copy}
C {lab_pin.sym} 520 -530 0 1 {name=l_MR2_S lab=vss}
C {lab_pin.sym} 520 -560 0 1 {name=l_MR2_B lab=vss}
T {diode, long for low flicker, leaves MR1 over 0.6 V} 440 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -560 0 0 {name=MR3 model=sg13_lv_nmos spiceprefix=X w=80u l=4u ng=16 m=1 as=16.7p ad=15.2p ps=96.68u pd=86.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -590 0 1 {name=l_MR3_D lab=unit_gate}
C {lab_pin.sym} 780 -560 0 0 {name=l_MR3_G lab=copy}
C {lab_pin.sym} 820 -530 0 1 {name=l_MR3_S lab=vss}
C {lab_pin.sym} 820 -560 0 1 {name=l_MR3_B lab=vss}
T {same as MR2} 740 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1100 -560 0 0 {name=RR4 model=rppd spiceprefix=X w=32u l=30.5u m=1 b=0 body=vss}
C {lab_pin.sym} 1100 -590 0 1 {name=l_RR4_P lab=vdd}
C {lab_pin.sym} 1100 -530 0 1 {name=l_RR4_M lab=degen_ref}
T {degeneration of 16 units} 1040 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -560 0 0 {name=MR4 model=sg13_lv_pmos spiceprefix=X w=480u l=2u ng=96 m=1 as=92.7p ad=91.2p ps=527.08u pd=516.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -590 0 1 {name=l_MR4_S lab=degen_ref}
C {lab_pin.sym} 1380 -560 0 0 {name=l_MR4_G lab=unit_gate}
C {lab_pin.sym} 1420 -530 0 1 {name=l_MR4_D lab=unit_gate}
C {lab_pin.sym} 1420 -560 0 1 {name=l_MR4_B lab=vdd}
T {diode of 16 units, sets the unit gate line} 1340 -510 0 0 0.15 0.15 {}
T {Unit sources} 200 -290 0 0 0.3 0.3 {}
T {Each unit is 30u/2u over an rppd of 4 kohm (I_u R near 30 mV). Against the first cut's 40u/1u unit, the drain noise current falls from gm^2 Svg to Svg / (1/gm + R)^2, and Svg falls with the longer channel.} 200 -260 0 0 0.2 0.2 {}
T {This cuts the DAC's output noise at 10 kHz by 7 dB, from 49 % to 16 % of the core's output noise (noise bench, tt_1v20_27, schematic). The rppd adds less than a tenth of the unit's noise.} 200 -230 0 0 0.2 0.2 {}
T {Weak inversion maximises gm/I, so the units are not made wider. The rppd takes 30 mV of the 0.15 V that source, resistor and switch share at ss_1v08_m20, code 63.} 200 -200 0 0 0.2 0.2 {}
T {Bit 5} 200 -50 0 0 0.3 0.3 {}
T {A set bit steers its current to bbp, so a higher code raises bbp - bbn. The gate drivers are a cross-coupled pair with ratioed loads: the falling gate is pulled down at once, and the rising gate is lifted only once the other is low, so the switch turning on conducts before the other turns off. Bits 5 to 3 give the code a pass gate with the delay of the inverter that makes its complement. Bits 2 to 0 carry 7 units and go without it.} 200 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 60 0 0 {name=R5 model=rppd spiceprefix=X w=64u l=30.5u m=1 b=0 body=vss}
C {lab_pin.sym} 200 30 0 1 {name=l_R5_P lab=vdd}
C {lab_pin.sym} 200 90 0 1 {name=l_R5_M lab=degen5}
T {32 units of degeneration, 124 ohm} 140 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 60 0 0 {name=M50 model=sg13_lv_pmos spiceprefix=X w=960u l=2u ng=192 m=1 as=183.9p ad=182.4p ps=1043.56u pd=1032.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 30 0 1 {name=l_M50_S lab=degen5}
C {lab_pin.sym} 480 60 0 0 {name=l_M50_G lab=unit_gate}
C {lab_pin.sym} 520 90 0 1 {name=l_M50_D lab=src5}
C {lab_pin.sym} 520 60 0 1 {name=l_M50_B lab=vdd}
T {32 units of I_u, 5 um fingers, L = 2 um for low flicker} 440 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 60 0 0 {name=M51 model=sg13_lv_pmos spiceprefix=X w=48u l=0.13u ng=4 m=1 as=12.72p ad=9.12p ps=74.12u pd=49.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 30 0 1 {name=l_M51_S lab=src5}
C {lab_pin.sym} 780 60 0 0 {name=l_M51_G lab=drive_p5}
C {lab_pin.sym} 820 90 0 1 {name=l_M51_D lab=bbp}
C {lab_pin.sym} 820 60 0 1 {name=l_M51_B lab=vdd}
T {switch to bbp, on when bit set} 740 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 60 0 0 {name=M52 model=sg13_lv_pmos spiceprefix=X w=48u l=0.13u ng=4 m=1 as=12.72p ad=9.12p ps=74.12u pd=49.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 30 0 1 {name=l_M52_S lab=src5}
C {lab_pin.sym} 1080 60 0 0 {name=l_M52_G lab=drive_n5}
C {lab_pin.sym} 1120 90 0 1 {name=l_M52_D lab=bbn}
C {lab_pin.sym} 1120 60 0 1 {name=l_M52_B lab=vdd}
T {switch to bbn, on when bit clear} 1040 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 60 0 0 {name=M53 model=sg13_lv_pmos spiceprefix=X w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 30 0 1 {name=l_M53_S lab=vdd}
C {lab_pin.sym} 1380 60 0 0 {name=l_M53_G lab=code5}
C {lab_pin.sym} 1420 90 0 1 {name=l_M53_D lab=code5_n}
C {lab_pin.sym} 1420 60 0 1 {name=l_M53_B lab=vdd}
T {input inverter, drives one pull-down} 1340 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 60 0 0 {name=M54 model=sg13_lv_nmos spiceprefix=X w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 30 0 1 {name=l_M54_D lab=code5_n}
C {lab_pin.sym} 1680 60 0 0 {name=l_M54_G lab=code5}
C {lab_pin.sym} 1720 90 0 1 {name=l_M54_S lab=vss}
C {lab_pin.sym} 1720 60 0 1 {name=l_M54_B lab=vss}
T {input inverter} 1640 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 60 0 0 {name=M59 model=sg13_lv_nmos spiceprefix=X w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 30 0 1 {name=l_M59_D lab=code5_d}
C {lab_pin.sym} 3180 60 0 0 {name=l_M59_G lab=vdd}
C {lab_pin.sym} 3220 90 0 1 {name=l_M59_S lab=code5}
C {lab_pin.sym} 3220 60 0 1 {name=l_M59_B lab=vss}
T {pass gate, delays code as the inverter does} 3140 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 60 0 0 {name=M5A model=sg13_lv_pmos spiceprefix=X w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3520 30 0 1 {name=l_M5A_S lab=code5}
C {lab_pin.sym} 3480 60 0 0 {name=l_M5A_G lab=vss}
C {lab_pin.sym} 3520 90 0 1 {name=l_M5A_D lab=code5_d}
C {lab_pin.sym} 3520 60 0 1 {name=l_M5A_B lab=vdd}
T {pass gate, delays code as the inverter does} 3440 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 60 0 0 {name=M55 model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 30 0 1 {name=l_M55_S lab=vdd}
C {lab_pin.sym} 1980 60 0 0 {name=l_M55_G lab=drive_n5}
C {lab_pin.sym} 2020 90 0 1 {name=l_M55_D lab=drive_p5}
C {lab_pin.sym} 2020 60 0 1 {name=l_M55_B lab=vdd}
T {load, lifts drive_p only once drive_n is low} 1940 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 60 0 0 {name=M56 model=sg13_lv_nmos spiceprefix=X w=2.5u l=0.13u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 30 0 1 {name=l_M56_D lab=drive_p5}
C {lab_pin.sym} 2280 60 0 0 {name=l_M56_G lab=code5_d}
C {lab_pin.sym} 2320 90 0 1 {name=l_M56_S lab=vss}
C {lab_pin.sym} 2320 60 0 1 {name=l_M56_B lab=vss}
T {pull-down, overrides the load} 2240 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 60 0 0 {name=M57 model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 30 0 1 {name=l_M57_S lab=vdd}
C {lab_pin.sym} 2580 60 0 0 {name=l_M57_G lab=drive_p5}
C {lab_pin.sym} 2620 90 0 1 {name=l_M57_D lab=drive_n5}
C {lab_pin.sym} 2620 60 0 1 {name=l_M57_B lab=vdd}
T {same as M55} 2540 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 60 0 0 {name=M58 model=sg13_lv_nmos spiceprefix=X w=2.5u l=0.13u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2920 30 0 1 {name=l_M58_D lab=drive_n5}
C {lab_pin.sym} 2880 60 0 0 {name=l_M58_G lab=code5_n}
C {lab_pin.sym} 2920 90 0 1 {name=l_M58_S lab=vss}
C {lab_pin.sym} 2920 60 0 1 {name=l_M58_B lab=vss}
T {same as M56} 2840 110 0 0 0.15 0.15 {}
T {Bit 4} 200 210 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 320 0 0 {name=R4 model=rppd spiceprefix=X w=32u l=30.5u m=1 b=0 body=vss}
C {lab_pin.sym} 200 290 0 1 {name=l_R4_P lab=vdd}
C {lab_pin.sym} 200 350 0 1 {name=l_R4_M lab=degen4}
T {16 units of degeneration, 248 ohm} 140 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 320 0 0 {name=M40 model=sg13_lv_pmos spiceprefix=X w=480u l=2u ng=96 m=1 as=92.7p ad=91.2p ps=527.08u pd=516.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 290 0 1 {name=l_M40_S lab=degen4}
C {lab_pin.sym} 480 320 0 0 {name=l_M40_G lab=unit_gate}
C {lab_pin.sym} 520 350 0 1 {name=l_M40_D lab=src4}
C {lab_pin.sym} 520 320 0 1 {name=l_M40_B lab=vdd}
T {16 units of I_u, 5 um fingers, L = 2 um for low flicker} 440 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=M41 model=sg13_lv_pmos spiceprefix=X w=24u l=0.13u ng=2 m=1 as=8.16p ad=4.56p ps=49.36u pd=24.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 290 0 1 {name=l_M41_S lab=src4}
C {lab_pin.sym} 780 320 0 0 {name=l_M41_G lab=drive_p4}
C {lab_pin.sym} 820 350 0 1 {name=l_M41_D lab=bbp}
C {lab_pin.sym} 820 320 0 1 {name=l_M41_B lab=vdd}
T {switch to bbp, on when bit set} 740 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 320 0 0 {name=M42 model=sg13_lv_pmos spiceprefix=X w=24u l=0.13u ng=2 m=1 as=8.16p ad=4.56p ps=49.36u pd=24.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 290 0 1 {name=l_M42_S lab=src4}
C {lab_pin.sym} 1080 320 0 0 {name=l_M42_G lab=drive_n4}
C {lab_pin.sym} 1120 350 0 1 {name=l_M42_D lab=bbn}
C {lab_pin.sym} 1120 320 0 1 {name=l_M42_B lab=vdd}
T {switch to bbn, on when bit clear} 1040 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 320 0 0 {name=M43 model=sg13_lv_pmos spiceprefix=X w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 290 0 1 {name=l_M43_S lab=vdd}
C {lab_pin.sym} 1380 320 0 0 {name=l_M43_G lab=code4}
C {lab_pin.sym} 1420 350 0 1 {name=l_M43_D lab=code4_n}
C {lab_pin.sym} 1420 320 0 1 {name=l_M43_B lab=vdd}
T {input inverter, drives one pull-down} 1340 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 320 0 0 {name=M44 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 290 0 1 {name=l_M44_D lab=code4_n}
C {lab_pin.sym} 1680 320 0 0 {name=l_M44_G lab=code4}
C {lab_pin.sym} 1720 350 0 1 {name=l_M44_S lab=vss}
C {lab_pin.sym} 1720 320 0 1 {name=l_M44_B lab=vss}
T {input inverter} 1640 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 320 0 0 {name=M49 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 290 0 1 {name=l_M49_D lab=code4_d}
C {lab_pin.sym} 3180 320 0 0 {name=l_M49_G lab=vdd}
C {lab_pin.sym} 3220 350 0 1 {name=l_M49_S lab=code4}
C {lab_pin.sym} 3220 320 0 1 {name=l_M49_B lab=vss}
T {pass gate, delays code as the inverter does} 3140 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 320 0 0 {name=M4A model=sg13_lv_pmos spiceprefix=X w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3520 290 0 1 {name=l_M4A_S lab=code4}
C {lab_pin.sym} 3480 320 0 0 {name=l_M4A_G lab=vss}
C {lab_pin.sym} 3520 350 0 1 {name=l_M4A_D lab=code4_d}
C {lab_pin.sym} 3520 320 0 1 {name=l_M4A_B lab=vdd}
T {pass gate, delays code as the inverter does} 3440 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 320 0 0 {name=M45 model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 290 0 1 {name=l_M45_S lab=vdd}
C {lab_pin.sym} 1980 320 0 0 {name=l_M45_G lab=drive_n4}
C {lab_pin.sym} 2020 350 0 1 {name=l_M45_D lab=drive_p4}
C {lab_pin.sym} 2020 320 0 1 {name=l_M45_B lab=vdd}
T {load, lifts drive_p only once drive_n is low} 1940 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 320 0 0 {name=M46 model=sg13_lv_nmos spiceprefix=X w=1.25u l=0.13u ng=1 m=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 290 0 1 {name=l_M46_D lab=drive_p4}
C {lab_pin.sym} 2280 320 0 0 {name=l_M46_G lab=code4_d}
C {lab_pin.sym} 2320 350 0 1 {name=l_M46_S lab=vss}
C {lab_pin.sym} 2320 320 0 1 {name=l_M46_B lab=vss}
T {pull-down, overrides the load} 2240 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 320 0 0 {name=M47 model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 290 0 1 {name=l_M47_S lab=vdd}
C {lab_pin.sym} 2580 320 0 0 {name=l_M47_G lab=drive_p4}
C {lab_pin.sym} 2620 350 0 1 {name=l_M47_D lab=drive_n4}
C {lab_pin.sym} 2620 320 0 1 {name=l_M47_B lab=vdd}
T {same as M45} 2540 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 320 0 0 {name=M48 model=sg13_lv_nmos spiceprefix=X w=1.25u l=0.13u ng=1 m=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2920 290 0 1 {name=l_M48_D lab=drive_n4}
C {lab_pin.sym} 2880 320 0 0 {name=l_M48_G lab=code4_n}
C {lab_pin.sym} 2920 350 0 1 {name=l_M48_S lab=vss}
C {lab_pin.sym} 2920 320 0 1 {name=l_M48_B lab=vss}
T {same as M46} 2840 370 0 0 0.15 0.15 {}
T {Bit 3} 200 470 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 580 0 0 {name=R3 model=rppd spiceprefix=X w=16u l=30.5u m=1 b=0 body=vss}
C {lab_pin.sym} 200 550 0 1 {name=l_R3_P lab=vdd}
C {lab_pin.sym} 200 610 0 1 {name=l_R3_M lab=degen3}
T {8 units of degeneration, 496 ohm} 140 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 580 0 0 {name=M30 model=sg13_lv_pmos spiceprefix=X w=240u l=2u ng=48 m=1 as=47.1p ad=45.6p ps=268.84u pd=258.24u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 550 0 1 {name=l_M30_S lab=degen3}
C {lab_pin.sym} 480 580 0 0 {name=l_M30_G lab=unit_gate}
C {lab_pin.sym} 520 610 0 1 {name=l_M30_D lab=src3}
C {lab_pin.sym} 520 580 0 1 {name=l_M30_B lab=vdd}
T {8 units of I_u, 5 um fingers, L = 2 um for low flicker} 440 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 580 0 0 {name=M31 model=sg13_lv_pmos spiceprefix=X w=12u l=0.13u ng=1 m=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 550 0 1 {name=l_M31_S lab=src3}
C {lab_pin.sym} 780 580 0 0 {name=l_M31_G lab=drive_p3}
C {lab_pin.sym} 820 610 0 1 {name=l_M31_D lab=bbp}
C {lab_pin.sym} 820 580 0 1 {name=l_M31_B lab=vdd}
T {switch to bbp, on when bit set} 740 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 580 0 0 {name=M32 model=sg13_lv_pmos spiceprefix=X w=12u l=0.13u ng=1 m=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 550 0 1 {name=l_M32_S lab=src3}
C {lab_pin.sym} 1080 580 0 0 {name=l_M32_G lab=drive_n3}
C {lab_pin.sym} 1120 610 0 1 {name=l_M32_D lab=bbn}
C {lab_pin.sym} 1120 580 0 1 {name=l_M32_B lab=vdd}
T {switch to bbn, on when bit clear} 1040 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 580 0 0 {name=M33 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 550 0 1 {name=l_M33_S lab=vdd}
C {lab_pin.sym} 1380 580 0 0 {name=l_M33_G lab=code3}
C {lab_pin.sym} 1420 610 0 1 {name=l_M33_D lab=code3_n}
C {lab_pin.sym} 1420 580 0 1 {name=l_M33_B lab=vdd}
T {input inverter, drives one pull-down} 1340 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 580 0 0 {name=M34 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 550 0 1 {name=l_M34_D lab=code3_n}
C {lab_pin.sym} 1680 580 0 0 {name=l_M34_G lab=code3}
C {lab_pin.sym} 1720 610 0 1 {name=l_M34_S lab=vss}
C {lab_pin.sym} 1720 580 0 1 {name=l_M34_B lab=vss}
T {input inverter} 1640 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 580 0 0 {name=M39 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 550 0 1 {name=l_M39_D lab=code3_d}
C {lab_pin.sym} 3180 580 0 0 {name=l_M39_G lab=vdd}
C {lab_pin.sym} 3220 610 0 1 {name=l_M39_S lab=code3}
C {lab_pin.sym} 3220 580 0 1 {name=l_M39_B lab=vss}
T {pass gate, delays code as the inverter does} 3140 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 580 0 0 {name=M3A model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3520 550 0 1 {name=l_M3A_S lab=code3}
C {lab_pin.sym} 3480 580 0 0 {name=l_M3A_G lab=vss}
C {lab_pin.sym} 3520 610 0 1 {name=l_M3A_D lab=code3_d}
C {lab_pin.sym} 3520 580 0 1 {name=l_M3A_B lab=vdd}
T {pass gate, delays code as the inverter does} 3440 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 580 0 0 {name=M35 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 550 0 1 {name=l_M35_S lab=vdd}
C {lab_pin.sym} 1980 580 0 0 {name=l_M35_G lab=drive_n3}
C {lab_pin.sym} 2020 610 0 1 {name=l_M35_D lab=drive_p3}
C {lab_pin.sym} 2020 580 0 1 {name=l_M35_B lab=vdd}
T {load, lifts drive_p only once drive_n is low} 1940 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 580 0 0 {name=M36 model=sg13_lv_nmos spiceprefix=X w=0.62u l=0.13u ng=1 m=1 as=0.2108p ad=0.2108p ps=1.92u pd=1.92u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 550 0 1 {name=l_M36_D lab=drive_p3}
C {lab_pin.sym} 2280 580 0 0 {name=l_M36_G lab=code3_d}
C {lab_pin.sym} 2320 610 0 1 {name=l_M36_S lab=vss}
C {lab_pin.sym} 2320 580 0 1 {name=l_M36_B lab=vss}
T {pull-down, overrides the load} 2240 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 580 0 0 {name=M37 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 550 0 1 {name=l_M37_S lab=vdd}
C {lab_pin.sym} 2580 580 0 0 {name=l_M37_G lab=drive_p3}
C {lab_pin.sym} 2620 610 0 1 {name=l_M37_D lab=drive_n3}
C {lab_pin.sym} 2620 580 0 1 {name=l_M37_B lab=vdd}
T {same as M35} 2540 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 580 0 0 {name=M38 model=sg13_lv_nmos spiceprefix=X w=0.62u l=0.13u ng=1 m=1 as=0.2108p ad=0.2108p ps=1.92u pd=1.92u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2920 550 0 1 {name=l_M38_D lab=drive_n3}
C {lab_pin.sym} 2880 580 0 0 {name=l_M38_G lab=code3_n}
C {lab_pin.sym} 2920 610 0 1 {name=l_M38_S lab=vss}
C {lab_pin.sym} 2920 580 0 1 {name=l_M38_B lab=vss}
T {same as M36} 2840 630 0 0 0.15 0.15 {}
T {Bit 2} 200 730 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 840 0 0 {name=R2 model=rppd spiceprefix=X w=8u l=30.5u m=1 b=0 body=vss}
C {lab_pin.sym} 200 810 0 1 {name=l_R2_P lab=vdd}
C {lab_pin.sym} 200 870 0 1 {name=l_R2_M lab=degen2}
T {4 units of degeneration, 991 ohm} 140 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 840 0 0 {name=M20 model=sg13_lv_pmos spiceprefix=X w=120u l=2u ng=24 m=1 as=24.3p ad=22.8p ps=139.72u pd=129.12u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 810 0 1 {name=l_M20_S lab=degen2}
C {lab_pin.sym} 480 840 0 0 {name=l_M20_G lab=unit_gate}
C {lab_pin.sym} 520 870 0 1 {name=l_M20_D lab=src2}
C {lab_pin.sym} 520 840 0 1 {name=l_M20_B lab=vdd}
T {4 units of I_u, 5 um fingers, L = 2 um for low flicker} 440 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 840 0 0 {name=M21 model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 810 0 1 {name=l_M21_S lab=src2}
C {lab_pin.sym} 780 840 0 0 {name=l_M21_G lab=drive_p2}
C {lab_pin.sym} 820 870 0 1 {name=l_M21_D lab=bbp}
C {lab_pin.sym} 820 840 0 1 {name=l_M21_B lab=vdd}
T {switch to bbp, on when bit set} 740 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 840 0 0 {name=M22 model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 810 0 1 {name=l_M22_S lab=src2}
C {lab_pin.sym} 1080 840 0 0 {name=l_M22_G lab=drive_n2}
C {lab_pin.sym} 1120 870 0 1 {name=l_M22_D lab=bbn}
C {lab_pin.sym} 1120 840 0 1 {name=l_M22_B lab=vdd}
T {switch to bbn, on when bit clear} 1040 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 840 0 0 {name=M23 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 810 0 1 {name=l_M23_S lab=vdd}
C {lab_pin.sym} 1380 840 0 0 {name=l_M23_G lab=code2}
C {lab_pin.sym} 1420 870 0 1 {name=l_M23_D lab=code2_n}
C {lab_pin.sym} 1420 840 0 1 {name=l_M23_B lab=vdd}
T {input inverter, drives one pull-down} 1340 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 840 0 0 {name=M24 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 810 0 1 {name=l_M24_D lab=code2_n}
C {lab_pin.sym} 1680 840 0 0 {name=l_M24_G lab=code2}
C {lab_pin.sym} 1720 870 0 1 {name=l_M24_S lab=vss}
C {lab_pin.sym} 1720 840 0 1 {name=l_M24_B lab=vss}
T {input inverter} 1640 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 840 0 0 {name=M25 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 810 0 1 {name=l_M25_S lab=vdd}
C {lab_pin.sym} 1980 840 0 0 {name=l_M25_G lab=drive_n2}
C {lab_pin.sym} 2020 870 0 1 {name=l_M25_D lab=drive_p2}
C {lab_pin.sym} 2020 840 0 1 {name=l_M25_B lab=vdd}
T {load, lifts drive_p only once drive_n is low} 1940 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 840 0 0 {name=M26 model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 810 0 1 {name=l_M26_D lab=drive_p2}
C {lab_pin.sym} 2280 840 0 0 {name=l_M26_G lab=code2}
C {lab_pin.sym} 2320 870 0 1 {name=l_M26_S lab=vss}
C {lab_pin.sym} 2320 840 0 1 {name=l_M26_B lab=vss}
T {pull-down, overrides the load} 2240 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 840 0 0 {name=M27 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 810 0 1 {name=l_M27_S lab=vdd}
C {lab_pin.sym} 2580 840 0 0 {name=l_M27_G lab=drive_p2}
C {lab_pin.sym} 2620 870 0 1 {name=l_M27_D lab=drive_n2}
C {lab_pin.sym} 2620 840 0 1 {name=l_M27_B lab=vdd}
T {same as M25} 2540 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 840 0 0 {name=M28 model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2920 810 0 1 {name=l_M28_D lab=drive_n2}
C {lab_pin.sym} 2880 840 0 0 {name=l_M28_G lab=code2_n}
C {lab_pin.sym} 2920 870 0 1 {name=l_M28_S lab=vss}
C {lab_pin.sym} 2920 840 0 1 {name=l_M28_B lab=vss}
T {same as M26} 2840 890 0 0 0.15 0.15 {}
T {Bit 1} 200 990 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 1100 0 0 {name=R1 model=rppd spiceprefix=X w=4u l=30.5u m=1 b=0 body=vss}
C {lab_pin.sym} 200 1070 0 1 {name=l_R1_P lab=vdd}
C {lab_pin.sym} 200 1130 0 1 {name=l_R1_M lab=degen1}
T {2 units of degeneration, 1982 ohm} 140 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1100 0 0 {name=M10 model=sg13_lv_pmos spiceprefix=X w=60u l=2u ng=12 m=1 as=12.9p ad=11.4p ps=75.16u pd=64.56u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 1070 0 1 {name=l_M10_S lab=degen1}
C {lab_pin.sym} 480 1100 0 0 {name=l_M10_G lab=unit_gate}
C {lab_pin.sym} 520 1130 0 1 {name=l_M10_D lab=src1}
C {lab_pin.sym} 520 1100 0 1 {name=l_M10_B lab=vdd}
T {2 units of I_u, 5 um fingers, L = 2 um for low flicker} 440 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=M11 model=sg13_lv_pmos spiceprefix=X w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1070 0 1 {name=l_M11_S lab=src1}
C {lab_pin.sym} 780 1100 0 0 {name=l_M11_G lab=drive_p1}
C {lab_pin.sym} 820 1130 0 1 {name=l_M11_D lab=bbp}
C {lab_pin.sym} 820 1100 0 1 {name=l_M11_B lab=vdd}
T {switch to bbp, on when bit set} 740 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1100 0 0 {name=M12 model=sg13_lv_pmos spiceprefix=X w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 1070 0 1 {name=l_M12_S lab=src1}
C {lab_pin.sym} 1080 1100 0 0 {name=l_M12_G lab=drive_n1}
C {lab_pin.sym} 1120 1130 0 1 {name=l_M12_D lab=bbn}
C {lab_pin.sym} 1120 1100 0 1 {name=l_M12_B lab=vdd}
T {switch to bbn, on when bit clear} 1040 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=M13 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1070 0 1 {name=l_M13_S lab=vdd}
C {lab_pin.sym} 1380 1100 0 0 {name=l_M13_G lab=code1}
C {lab_pin.sym} 1420 1130 0 1 {name=l_M13_D lab=code1_n}
C {lab_pin.sym} 1420 1100 0 1 {name=l_M13_B lab=vdd}
T {input inverter, drives one pull-down} 1340 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1100 0 0 {name=M14 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 1070 0 1 {name=l_M14_D lab=code1_n}
C {lab_pin.sym} 1680 1100 0 0 {name=l_M14_G lab=code1}
C {lab_pin.sym} 1720 1130 0 1 {name=l_M14_S lab=vss}
C {lab_pin.sym} 1720 1100 0 1 {name=l_M14_B lab=vss}
T {input inverter} 1640 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1100 0 0 {name=M15 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 1070 0 1 {name=l_M15_S lab=vdd}
C {lab_pin.sym} 1980 1100 0 0 {name=l_M15_G lab=drive_n1}
C {lab_pin.sym} 2020 1130 0 1 {name=l_M15_D lab=drive_p1}
C {lab_pin.sym} 2020 1100 0 1 {name=l_M15_B lab=vdd}
T {load, lifts drive_p only once drive_n is low} 1940 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1100 0 0 {name=M16 model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 1070 0 1 {name=l_M16_D lab=drive_p1}
C {lab_pin.sym} 2280 1100 0 0 {name=l_M16_G lab=code1}
C {lab_pin.sym} 2320 1130 0 1 {name=l_M16_S lab=vss}
C {lab_pin.sym} 2320 1100 0 1 {name=l_M16_B lab=vss}
T {pull-down, overrides the load} 2240 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1100 0 0 {name=M17 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 1070 0 1 {name=l_M17_S lab=vdd}
C {lab_pin.sym} 2580 1100 0 0 {name=l_M17_G lab=drive_p1}
C {lab_pin.sym} 2620 1130 0 1 {name=l_M17_D lab=drive_n1}
C {lab_pin.sym} 2620 1100 0 1 {name=l_M17_B lab=vdd}
T {same as M15} 2540 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1100 0 0 {name=M18 model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2920 1070 0 1 {name=l_M18_D lab=drive_n1}
C {lab_pin.sym} 2880 1100 0 0 {name=l_M18_G lab=code1_n}
C {lab_pin.sym} 2920 1130 0 1 {name=l_M18_S lab=vss}
C {lab_pin.sym} 2920 1100 0 1 {name=l_M18_B lab=vss}
T {same as M16} 2840 1150 0 0 0.15 0.15 {}
T {Bit 0} 200 1250 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 1360 0 0 {name=R0 model=rppd spiceprefix=X w=2u l=30.5u m=1 b=0 body=vss}
C {lab_pin.sym} 200 1330 0 1 {name=l_R0_P lab=vdd}
C {lab_pin.sym} 200 1390 0 1 {name=l_R0_M lab=degen0}
T {1 unit of degeneration, 3965 ohm} 140 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1360 0 0 {name=M00 model=sg13_lv_pmos spiceprefix=X w=30u l=2u ng=6 m=1 as=7.2p ad=5.7p ps=42.88u pd=32.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 1330 0 1 {name=l_M00_S lab=degen0}
C {lab_pin.sym} 480 1360 0 0 {name=l_M00_G lab=unit_gate}
C {lab_pin.sym} 520 1390 0 1 {name=l_M00_D lab=src0}
C {lab_pin.sym} 520 1360 0 1 {name=l_M00_B lab=vdd}
T {1 unit of I_u, 5 um fingers, L = 2 um for low flicker} 440 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1360 0 0 {name=M01 model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1330 0 1 {name=l_M01_S lab=src0}
C {lab_pin.sym} 780 1360 0 0 {name=l_M01_G lab=drive_p0}
C {lab_pin.sym} 820 1390 0 1 {name=l_M01_D lab=bbp}
C {lab_pin.sym} 820 1360 0 1 {name=l_M01_B lab=vdd}
T {switch to bbp, on when bit set} 740 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1360 0 0 {name=M02 model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 1330 0 1 {name=l_M02_S lab=src0}
C {lab_pin.sym} 1080 1360 0 0 {name=l_M02_G lab=drive_n0}
C {lab_pin.sym} 1120 1390 0 1 {name=l_M02_D lab=bbn}
C {lab_pin.sym} 1120 1360 0 1 {name=l_M02_B lab=vdd}
T {switch to bbn, on when bit clear} 1040 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1360 0 0 {name=M03 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1330 0 1 {name=l_M03_S lab=vdd}
C {lab_pin.sym} 1380 1360 0 0 {name=l_M03_G lab=code0}
C {lab_pin.sym} 1420 1390 0 1 {name=l_M03_D lab=code0_n}
C {lab_pin.sym} 1420 1360 0 1 {name=l_M03_B lab=vdd}
T {input inverter, drives one pull-down} 1340 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1360 0 0 {name=M04 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 1330 0 1 {name=l_M04_D lab=code0_n}
C {lab_pin.sym} 1680 1360 0 0 {name=l_M04_G lab=code0}
C {lab_pin.sym} 1720 1390 0 1 {name=l_M04_S lab=vss}
C {lab_pin.sym} 1720 1360 0 1 {name=l_M04_B lab=vss}
T {input inverter} 1640 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1360 0 0 {name=M05 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 1330 0 1 {name=l_M05_S lab=vdd}
C {lab_pin.sym} 1980 1360 0 0 {name=l_M05_G lab=drive_n0}
C {lab_pin.sym} 2020 1390 0 1 {name=l_M05_D lab=drive_p0}
C {lab_pin.sym} 2020 1360 0 1 {name=l_M05_B lab=vdd}
T {load, lifts drive_p only once drive_n is low} 1940 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1360 0 0 {name=M06 model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 1330 0 1 {name=l_M06_D lab=drive_p0}
C {lab_pin.sym} 2280 1360 0 0 {name=l_M06_G lab=code0}
C {lab_pin.sym} 2320 1390 0 1 {name=l_M06_S lab=vss}
C {lab_pin.sym} 2320 1360 0 1 {name=l_M06_B lab=vss}
T {pull-down, overrides the load} 2240 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1360 0 0 {name=M07 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 1330 0 1 {name=l_M07_S lab=vdd}
C {lab_pin.sym} 2580 1360 0 0 {name=l_M07_G lab=drive_p0}
C {lab_pin.sym} 2620 1390 0 1 {name=l_M07_D lab=drive_n0}
C {lab_pin.sym} 2620 1360 0 1 {name=l_M07_B lab=vdd}
T {same as M05} 2540 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1360 0 0 {name=M08 model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2920 1330 0 1 {name=l_M08_D lab=drive_n0}
C {lab_pin.sym} 2880 1360 0 0 {name=l_M08_G lab=code0_n}
C {lab_pin.sym} 2920 1390 0 1 {name=l_M08_S lab=vss}
C {lab_pin.sym} 2920 1360 0 1 {name=l_M08_B lab=vss}
T {same as M06} 2840 1410 0 0 0.15 0.15 {}
