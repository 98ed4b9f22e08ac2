v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage LNA} -400 -520 0 0 0.5 0.5 {}
C {ipin.sym} -380 -440 0 0 {name=p0 lab=rf}
C {iopin.sym} -380 -420 0 0 {name=p1 lab=bt1}
C {iopin.sym} -380 -400 0 0 {name=p2 lab=b1}
C {iopin.sym} -380 -380 0 0 {name=p3 lab=e1}
C {iopin.sym} -380 -360 0 0 {name=p4 lab=c1}
C {iopin.sym} -380 -340 0 0 {name=p5 lab=bt2}
C {iopin.sym} -380 -320 0 0 {name=p6 lab=b2}
C {iopin.sym} -380 -300 0 0 {name=p7 lab=e2}
C {iopin.sym} -380 -280 0 0 {name=p8 lab=c2}
C {ipin.sym} -380 -260 0 0 {name=p9 lab=bias1}
C {ipin.sym} -380 -240 0 0 {name=p10 lab=bias2}
C {iopin.sym} -380 -220 0 0 {name=p11 lab=vdd}
C {iopin.sym} -380 -200 0 0 {name=p12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 -300 0 0 {name=C1 model=cap_cmim w=8.7e-6 l=8.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -330 0 1 {name=l13 sig_type=std_logic lab=rf}
C {lab_pin.sym} -200 -270 0 1 {name=l14 sig_type=std_logic lab=bt1}
T {77 fF DC block, in series with Lb it tunes out the Q1 input at 61 GHz} -240 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -40 -300 0 0 {name=R1 w=0.5e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 -330 0 1 {name=l15 sig_type=std_logic lab=bias1}
C {lab_pin.sym} -40 -270 0 1 {name=l16 sig_type=std_logic lab=bt1}
T {1 kohm: 0.2 dB of noise at the input, 4 mV base-current drop} -80 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 140 -300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 160 -330 0 1 {name=l17 sig_type=std_logic lab=c1}
C {lab_pin.sym} 120 -300 0 0 {name=l18 sig_type=std_logic lab=b1}
C {lab_pin.sym} 160 -270 0 1 {name=l19 sig_type=std_logic lab=e1}
C {lab_pin.sym} 160 -300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Nx=6 at 0.5 mA per emitter, near minimum noise} 100 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -40 -60 0 0 {name=R2 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 -90 0 1 {name=l21 sig_type=std_logic lab=bias2}
C {lab_pin.sym} -40 -30 0 1 {name=l22 sig_type=std_logic lab=bt2}
T {200 ohm into the decoupled T1 tap, so its noise is shorted} -80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 140 -60 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 160 -90 0 1 {name=l23 sig_type=std_logic lab=c2}
C {lab_pin.sym} 120 -60 0 0 {name=l24 sig_type=std_logic lab=b2}
C {lab_pin.sym} 160 -30 0 1 {name=l25 sig_type=std_logic lab=e2}
C {lab_pin.sym} 160 -60 0 1 {name=l26 sig_type=std_logic lab=vss}
T {Nx=10, 5 mA keeps the c2 swing small} 100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 -60 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -30 0 1 {name=l28 sig_type=std_logic lab=vss}
T {1.35 pF local return for the T1 and T2 primaries} 280 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 -300 0 0 {name=CW1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l29 sig_type=std_logic lab=b1}
C {lab_pin.sym} 320 -270 0 1 {name=l30 sig_type=std_logic lab=vss}
T {b1 route to Lb, 40 um} 280 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 -300 0 0 {name=CW2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 460 -330 0 1 {name=l31 sig_type=std_logic lab=c1}
C {lab_pin.sym} 460 -270 0 1 {name=l32 sig_type=std_logic lab=vss}
T {c1 route to T1, 60 um} 420 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 -60 0 0 {name=CW3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 460 -90 0 1 {name=l33 sig_type=std_logic lab=b2}
C {lab_pin.sym} 460 -30 0 1 {name=l34 sig_type=std_logic lab=vss}
T {b2 route to T1, 60 um} 420 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -60 0 0 {name=CW4 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 600 -90 0 1 {name=l35 sig_type=std_logic lab=c2}
C {lab_pin.sym} 600 -30 0 1 {name=l36 sig_type=std_logic lab=vss}
T {c2 route to T2, 60 um} 560 0 0 0 0.2 0.2 {}
