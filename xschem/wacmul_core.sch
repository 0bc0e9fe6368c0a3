v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {multiplier core: Iout = T3 + IB - T1 - T2 = Iin1 Iin2 / (2 IB)} -400 -300 0 0 0.5 0.5 {}
T {IB and the pmos master} -260 -200 0 0 0.35 0.35 {}
T {cascode biases} 260 -200 0 0 0.35 0.35 {}
T {zero complement} 640 -200 0 0 0.35 0.35 {}
T {output fold and IB into OUT} 960 -200 0 0 0.35 0.35 {}
T {inputs} -100 320 0 0 0.35 0.35 {}
T {squarers} 500 320 0 0 0.35 0.35 {}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -230 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=IN1}
C {ipin.sym} -400 -130 0 0 {name=p4 lab=IN2}
C {ipin.sym} 600 20 0 0 {name=p5 lab=ZERO}
C {ipin.sym} -400 0 0 0 {name=p6 lab=IB}
C {opin.sym} 2000 40 0 0 {name=p7 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=MIB1 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {terminates IB, 80 um2 for matching, moderate inversion at slow} -170 90 0 0 0.15 0.15 {}
C {lab_pin.sym} -180 100 2 0 {name=l1 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 180 0 0 {name=MIB2 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 180 2 0 {name=l2 lab=VSS}
C {lab_pin.sym} -180 210 2 0 {name=l3 lab=VSS}
N -400 0 -240 0 {lab=IB}
N -240 0 -180 0 {lab=IB}
N -180 0 -180 70 {lab=IB}
N -240 0 -240 100 {lab=IB}
N -240 100 -240 180 {lab=IB}
N -240 100 -220 100 {lab=IB}
N -240 180 -220 180 {lab=IB}
N -180 130 -180 150 {lab=mib_mid}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MIBP1 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {IB copy for the pmos master} 30 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 100 2 0 {name=l4 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=MIBP2 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 180 2 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 180 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 20 210 2 0 {name=l8 lab=VSS}
N 20 130 20 150 {lab=mibp_mid}
C {sky130_fd_pr/pfet_01v8.sym} 0 -140 0 0 {name=MBP1 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pmos master 2/20, standard vt for matching} 300 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -170 2 0 {name=l9 lab=VDD}
C {lab_pin.sym} 20 -140 2 0 {name=l10 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 160 -140 0 0 {name=MBP2 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -170 2 0 {name=l11 lab=VDD}
C {lab_pin.sym} 180 -140 2 0 {name=l12 lab=VDD}
N 20 -30 20 0 {lab=bias_p}
N 20 0 20 70 {lab=bias_p}
N 180 -30 180 0 {lab=bias_p}
N 20 0 60 0 {lab=bias_p}
N 60 0 180 0 {lab=bias_p}
N 20 -110 20 -90 {lab=mbp_m1}
N 180 -110 180 -90 {lab=mbp_m2}
N 180 0 220 0 {lab=bias_p}
C {lab_pin.sym} 220 0 2 0 {name=l13 lab=bias_p}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MCP W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {IB/2 into the nmos cascode bias} 330 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -90 2 0 {name=l14 lab=VDD}
C {lab_pin.sym} 320 -60 2 0 {name=l15 lab=VDD}
C {lab_pin.sym} 280 -60 0 0 {name=l16 lab=bias_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MCN W=0.5 L=8 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {narrow diode, mirror drains near 0.15 V} 330 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 100 2 0 {name=l17 lab=VSS}
C {lab_pin.sym} 320 130 2 0 {name=l18 lab=VSS}
N 320 -30 320 40 {lab=vcn}
N 320 40 320 70 {lab=vcn}
N 280 100 260 100 {lab=vcn}
N 260 100 260 40 {lab=vcn}
N 260 40 320 40 {lab=vcn}
N 320 40 380 40 {lab=vcn}
C {lab_pin.sym} 380 40 2 0 {name=l19 lab=vcn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -60 0 0 {name=MCPD W=0.5 L=8 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {narrow diode, sets the T mirror drain level} 530 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -90 2 0 {name=l20 lab=VDD}
C {lab_pin.sym} 520 -60 2 0 {name=l21 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MCPB1 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {IB/2 for the pmos cascode bias} 530 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 100 2 0 {name=l22 lab=VSS}
C {lab_pin.sym} 480 100 0 0 {name=l23 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 500 180 0 0 {name=MCPB2 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 180 2 0 {name=l24 lab=VSS}
C {lab_pin.sym} 480 180 0 0 {name=l25 lab=IB}
C {lab_pin.sym} 520 210 2 0 {name=l26 lab=VSS}
N 520 130 520 150 {lab=mcpb_mid}
N 520 -30 520 20 {lab=vcp}
N 520 20 520 70 {lab=vcp}
N 480 -60 460 -60 {lab=vcp}
N 460 -60 460 20 {lab=vcp}
N 460 20 520 20 {lab=vcp}
N 520 20 560 20 {lab=vcp}
C {lab_pin.sym} 560 20 2 0 {name=l27 lab=vcp}
C {sky130_fd_pr/pfet_01v8.sym} 700 -60 0 0 {name=MZP W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 730 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 -90 2 0 {name=l28 lab=VDD}
C {lab_pin.sym} 720 -60 2 0 {name=l29 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MZN W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 100 2 0 {name=l30 lab=VSS}
C {lab_pin.sym} 720 130 2 0 {name=l31 lab=VSS}
N 680 -60 660 -60 {lab=ZERO}
N 660 -60 660 20 {lab=ZERO}
N 660 20 660 100 {lab=ZERO}
N 660 100 680 100 {lab=ZERO}
N 600 20 660 20 {lab=ZERO}
N 720 -30 720 20 {lab=zero_b}
N 720 20 720 70 {lab=zero_b}
N 720 20 780 20 {lab=zero_b}
C {lab_pin.sym} 780 20 2 0 {name=l32 lab=zero_b}
T {fold diodes MF and copies MFO: standard vt 0.5/20, strong inversion, 10 um2 keeps the fold pole fast} 880 -160 0 0 0.15 0.15 {}
T {cascodes MFC and MFOC: lvt 4/0.5, gates on fold, so every fold drain sits at fold - VGS, 0.32 to 0.40 V} 880 -140 0 0 0.15 0.15 {}
T {small gates keep the fold pole, wide for drain room over VDSAT at fast} 880 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MF1 W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 200 2 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1020 230 2 0 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 200 0 0 {name=MF2 W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 200 2 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1180 230 2 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 200 0 0 {name=MFO1 W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 200 2 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1340 230 2 0 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 200 0 0 {name=MFO2 W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 200 2 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1500 230 2 0 {name=l40 lab=VSS}
T {fold diode 0.5/20} 1030 250 0 0 0.15 0.15 {}
T {copy 0.5/20, sinks T1 + T2 from OUT} 1350 250 0 0 0.15 0.15 {}
N 1020 130 1020 170 {lab=fold_m1}
N 1180 130 1180 170 {lab=fold_m2}
N 1340 130 1340 170 {lab=out_m1}
N 1500 130 1500 170 {lab=out_m2}
N 980 100 960 100 {lab=fold}
N 980 200 960 200 {lab=fold}
N 960 100 960 200 {lab=fold}
N 960 200 960 290 {lab=fold}
N 1140 100 1120 100 {lab=fold}
N 1140 200 1120 200 {lab=fold}
N 1120 100 1120 200 {lab=fold}
N 1120 200 1120 290 {lab=fold}
N 1300 100 1280 100 {lab=fold}
N 1300 200 1280 200 {lab=fold}
N 1280 100 1280 200 {lab=fold}
N 1280 200 1280 290 {lab=fold}
N 1460 100 1440 100 {lab=fold}
N 1460 200 1440 200 {lab=fold}
N 1440 100 1440 200 {lab=fold}
N 1440 200 1440 290 {lab=fold}
N 960 290 1120 290 {lab=fold}
N 1120 290 1250 290 {lab=fold}
N 1250 290 1280 290 {lab=fold}
N 1280 290 1440 290 {lab=fold}
N 1020 70 1020 40 {lab=fold}
N 1180 70 1180 40 {lab=fold}
N 1020 40 1180 40 {lab=fold}
N 1180 40 1250 40 {lab=fold}
N 1250 40 1250 290 {lab=fold}
N 1020 40 980 40 {lab=fold}
C {lab_pin.sym} 980 40 0 0 {name=l47 lab=fold}
T {IB into OUT: MREF 2/20 as the master MBP} 1680 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -140 0 0 {name=MREF1 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -170 2 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1720 -140 2 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1680 -140 0 0 {name=l43 lab=bias_p}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -140 0 0 {name=MREF2 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -170 2 0 {name=l44 lab=VDD}
C {lab_pin.sym} 1880 -140 2 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1840 -140 0 0 {name=l46 lab=bias_p}
N 1720 -110 1720 -70 {lab=ref_m1}
N 1880 -110 1880 -70 {lab=ref_m2}
N 1340 70 1340 40 {lab=OUT}
N 1500 70 1500 40 {lab=OUT}
N 1340 40 1500 40 {lab=OUT}
N 1500 40 1720 40 {lab=OUT}
N 1720 -10 1720 40 {lab=OUT}
N 1720 40 1880 40 {lab=OUT}
N 1880 -10 1880 40 {lab=OUT}
N 1880 40 2000 40 {lab=OUT}
C {wacmul_input.sym} 0 500 0 0 {name=Xin1}
C {lab_pin.sym} -60 380 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} -60 620 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} -120 420 0 0 {name=l50 lab=IN1}
C {lab_pin.sym} -120 460 0 0 {name=l51 lab=ZERO}
C {lab_pin.sym} -120 500 0 0 {name=l52 lab=zero_b}
C {lab_pin.sym} -120 540 0 0 {name=l53 lab=bias_p}
C {lab_pin.sym} -120 580 0 0 {name=l54 lab=vcn}
C {wacmul_input.sym} 0 800 0 0 {name=Xin2}
C {lab_pin.sym} -60 680 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} -60 920 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} -120 720 0 0 {name=l57 lab=IN2}
C {lab_pin.sym} -120 760 0 0 {name=l58 lab=ZERO}
C {lab_pin.sym} -120 800 0 0 {name=l59 lab=zero_b}
C {lab_pin.sym} -120 840 0 0 {name=l60 lab=bias_p}
C {lab_pin.sym} -120 880 0 0 {name=l61 lab=vcn}
N 120 460 300 460 {lab=x1}
N 300 460 300 440 {lab=x1}
N 300 440 480 440 {lab=x1}
C {lab_pin.sym} 300 460 2 0 {name=l62 lab=x1}
N 120 760 300 760 {lab=x2}
N 300 760 300 740 {lab=x2}
N 300 740 480 740 {lab=x2}
C {lab_pin.sym} 300 760 2 0 {name=l63 lab=x2}
N 120 540 200 540 {lab=x3}
N 200 540 200 650 {lab=x3}
N 120 840 200 840 {lab=x3}
N 200 840 200 650 {lab=x3}
N 200 650 820 650 {lab=x3}
N 820 650 820 590 {lab=x3}
N 820 590 880 590 {lab=x3}
C {lab_pin.sym} 820 650 2 0 {name=l64 lab=x3}
C {wacmul_squarer.sym} 600 500 0 0 {name=Xsq1}
C {lab_pin.sym} 540 380 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 540 620 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 480 480 0 0 {name=l67 lab=IB}
C {lab_pin.sym} 480 520 0 0 {name=l68 lab=vcn}
C {lab_pin.sym} 480 560 0 0 {name=l69 lab=vcp}
C {lab_pin.sym} 720 500 2 0 {name=l70 lab=fold}
C {wacmul_squarer.sym} 600 800 0 0 {name=Xsq2}
C {lab_pin.sym} 540 680 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 540 920 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 480 780 0 0 {name=l73 lab=IB}
C {lab_pin.sym} 480 820 0 0 {name=l74 lab=vcn}
C {lab_pin.sym} 480 860 0 0 {name=l75 lab=vcp}
C {lab_pin.sym} 720 800 2 0 {name=l76 lab=fold}
C {wacmul_squarer.sym} 1000 650 0 0 {name=Xsq3}
C {lab_pin.sym} 940 530 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 940 770 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 880 630 0 0 {name=l79 lab=IB}
C {lab_pin.sym} 880 670 0 0 {name=l80 lab=vcn}
C {lab_pin.sym} 880 710 0 0 {name=l81 lab=vcp}
C {lab_pin.sym} 1120 650 2 0 {name=l82 lab=OUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 100 0 0 {name=MFC1 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode 4/0.5} 1030 55 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 100 2 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 100 0 0 {name=MFC2 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode 4/0.5} 1190 55 0 0 0.15 0.15 {}
C {lab_pin.sym} 1180 100 2 0 {name=l101 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 100 0 0 {name=MFOC1 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode 4/0.5} 1350 55 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 100 2 0 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 100 0 0 {name=MFOC2 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode 4/0.5} 1510 55 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 100 2 0 {name=l103 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -40 0 0 {name=MREFC1 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode 8/1} 1730 -95 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 -40 2 0 {name=l104 lab=VDD}
C {lab_pin.sym} 1680 -40 0 0 {name=l105 lab=vcp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 -40 0 0 {name=MREFC2 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode 8/1} 1890 -95 0 0 0.15 0.15 {}
C {lab_pin.sym} 1880 -40 2 0 {name=l106 lab=VDD}
C {lab_pin.sym} 1840 -40 0 0 {name=l107 lab=vcp}
T {MREFC: lvt 8/1 as MOC, gates on vcp, hold the MREF drains 0.25 to 0.32 V below VDD} 1680 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 500 2 0 {name=l120 lab=vcp}
C {lab_pin.sym} 120 800 2 0 {name=l121 lab=vcp}
C {lab_pin.sym} -20 -140 0 0 {name=l122 lab=bias_p}
C {lab_pin.sym} 140 -140 0 0 {name=l123 lab=bias_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MBPC1 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -60 2 0 {name=l124 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l125 lab=vcp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -60 0 0 {name=MBPC2 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -60 2 0 {name=l126 lab=VDD}
C {lab_pin.sym} 140 -60 0 0 {name=l127 lab=vcp}
T {MBPC: cascodes 8/1 lvt on vcp as on} -250 -110 0 0 0.15 0.15 {}
T {every copy, master drain at their level} -250 -95 0 0 0.15 0.15 {}
