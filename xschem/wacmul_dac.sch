v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim dac: 6-bit current dac with a half lsb, offset by a fixed source of 32 lsb into OUT} 0 -1800 0 0 0.5 0.5 {}
T {reference diode} 0 -900 0 0 0.35 0.35 {}
T {power-up kick} 380 -1480 0 0 0.35 0.35 {}
T {the supply ramp lifts kick through the capacitor, which charges
the IB line and pulls both pmos gates down until the line turns
the sense device on. each node then settles from the strong side,
where its own diode is fast. without it, 58 nA into the 6 pF line
took about 50 us at slow} 380 -1440 0 0 0.15 0.15 {}
T {cascode bias} 860 -1480 0 0 0.35 0.35 {}
T {the bias takes its current from IB through a mirror of its own.
fed from the mirror of the fixed source, the cascode gate and
that mirror held each other off after a supply ramp} 860 -1440 0 0 0.15 0.15 {}
T {fixed source of 32 lsb} 1520 -1480 0 0 0.35 0.35 {}
T {seven unary segments of 8 lsb} 2260 -1480 0 0 0.35 0.35 {}
T {a segment that is on sends its current to VDD
and no longer sinks from OUT} 2260 -1440 0 0 0.15 0.15 {}
T {binary bits 2 to 0 from the same units} 2500 -480 0 0 0.35 0.35 {}
T {half lsb cell and the fixed half lsb that keeps code 32 at zero} 4540 -480 0 0 0.35 0.35 {}
T {one unit is split by a matched pair, because two units in series gave 0.56 lsb
in the kit's models. the wide devices above the pair hold both drains at the same
level, since a split across unequal drain voltages came out at 0.52 lsb} 4540 -440 0 0 0.15 0.15 {}
T {thermometer decoder of the top three bits} 40 -480 0 0 0.35 0.35 {}
T {minimum logic, static and idle} 40 -440 0 0 0.15 0.15 {}
C {iopin.sym} 0 -1700 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -1670 0 0 {name=p2 lab=VSS}
C {ipin.sym} -100 -240 0 0 {name=p3 lab=B5}
C {ipin.sym} -100 -210 0 0 {name=p4 lab=B4}
C {ipin.sym} -100 -180 0 0 {name=p5 lab=B3}
C {ipin.sym} -100 -150 0 0 {name=p6 lab=B2}
C {ipin.sym} -100 -120 0 0 {name=p7 lab=B1}
C {ipin.sym} -100 -90 0 0 {name=p8 lab=B0}
C {ipin.sym} -100 -60 0 0 {name=p9 lab=HALF}
C {ipin.sym} 0 -760 0 0 {name=p10 lab=IB}
C {opin.sym} 5860 -700 0 0 {name=p11 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 200 -700 0 0 {name=MDIODE[1:64] W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ib/64 per unit sets the lsb,
20 um2 for 2% matching} 240 -655 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -670 3 0 {name=l1 lab=VSS}
N 220 -700 220 -670 {lab=VSS}
N 0 -760 100 -760 {lab=IB}
N 100 -760 160 -760 {lab=IB}
N 160 -760 220 -760 {lab=IB}
N 160 -760 160 -700 {lab=IB}
N 160 -700 180 -700 {lab=IB}
N 220 -760 220 -730 {lab=IB}
N 220 -760 320 -760 {lab=IB}
N 320 -760 400 -760 {lab=IB}
N 400 -760 400 -700 {lab=IB}
N 400 -700 420 -700 {lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -700 0 0 {name=MCOPY[1:8] W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {eight units, 8 lsb} 1695 -655 0 0 0.15 0.15 {}
C {lab_pin.sym} 1640 -700 0 0 {name=l50 lab=IB}
C {lab_pin.sym} 1680 -670 3 0 {name=l51 lab=VSS}
N 1680 -700 1680 -670 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -850 0 0 {name=MCASCODE_COPY W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same cascode as a segment} 1695 -822 0 0 0.15 0.15 {}
C {lab_pin.sym} 1640 -850 0 0 {name=l52 lab=cascode_gate}
C {lab_pin.sym} 1680 -850 2 0 {name=l53 lab=VSS}
N 1680 -820 1680 -730 {lab=copy_drain}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -1300 0 1 {name=MPMOS_DIODE W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long standard device, about 8 nA} 1540 -1380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 -1330 1 0 {name=l54 lab=VDD}
N 1680 -1300 1680 -1330 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -1300 0 0 {name=MFIXED[1:4] W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four pmos units, 32 lsb into OUT} 1935 -1380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 -1330 1 0 {name=l55 lab=VDD}
N 1920 -1300 1920 -1330 {lab=VDD}
N 1720 -1300 1740 -1300 {lab=pmos_gate}
N 1740 -1300 1880 -1300 {lab=pmos_gate}
N 1680 -1270 1680 -1240 {lab=pmos_gate}
N 1680 -1240 1740 -1240 {lab=pmos_gate}
N 1740 -1240 1740 -1300 {lab=pmos_gate}
N 1680 -1240 1680 -1100 {lab=pmos_gate}
N 1680 -1100 1680 -880 {lab=pmos_gate}
N 1680 -1100 1780 -1100 {lab=pmos_gate}
N 1780 -1100 1840 -1100 {lab=pmos_gate}
C {lab_pin.sym} 1840 -1100 2 0 {name=l56 lab=pmos_gate}
N 1920 -1270 1920 -1200 {lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 960 -700 0 0 {name=MSTART[1:8] W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {eight units, 8 lsb, pulls bias_gate
down within a few us} 995 -655 0 0 0.15 0.15 {}
C {lab_pin.sym} 940 -700 0 0 {name=l30 lab=IB}
C {lab_pin.sym} 980 -670 3 0 {name=l31 lab=VSS}
N 980 -700 980 -670 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1030 0 1 {name=MBIAS_DIODE W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {short, ratio not critical} 860 -1120 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 -1060 1 0 {name=l32 lab=VDD}
N 980 -1030 980 -1060 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -1030 0 0 {name=MBIAS W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {copy, about 8 nA} 1275 -1110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 -1060 1 0 {name=l33 lab=VDD}
N 1260 -1030 1260 -1060 {lab=VDD}
N 1020 -1030 1040 -1030 {lab=bias_gate}
N 1040 -1030 1220 -1030 {lab=bias_gate}
N 980 -1000 980 -970 {lab=bias_gate}
N 980 -970 1040 -970 {lab=bias_gate}
N 1040 -970 1040 -1030 {lab=bias_gate}
N 980 -970 980 -900 {lab=bias_gate}
N 980 -900 980 -730 {lab=bias_gate}
N 920 -900 980 -900 {lab=bias_gate}
C {lab_pin.sym} 920 -900 0 0 {name=l34 lab=bias_gate}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -860 0 0 {name=MCASCODE_DIODE W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same device as the cascodes} 1275 -825 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 -860 2 0 {name=l35 lab=VSS}
N 1220 -860 1200 -860 {lab=cascode_gate}
N 1200 -860 1200 -920 {lab=cascode_gate}
N 1200 -920 1260 -920 {lab=cascode_gate}
N 1260 -1000 1260 -960 {lab=cascode_gate}
N 1260 -960 1260 -920 {lab=cascode_gate}
N 1260 -920 1260 -890 {lab=cascode_gate}
N 1260 -960 1380 -960 {lab=cascode_gate}
N 1380 -960 1440 -960 {lab=cascode_gate}
C {lab_pin.sym} 1440 -960 2 0 {name=l36 lab=cascode_gate}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -700 0 0 {name=MFOOT W=10 L=0.5 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {wide, holds the unit drains
0.27 to 0.4 V up} 1275 -655 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 -670 3 0 {name=l37 lab=VSS}
N 1260 -700 1260 -670 {lab=VSS}
N 1220 -700 1200 -700 {lab=cascode_foot}
N 1200 -700 1200 -760 {lab=cascode_foot}
N 1200 -760 1260 -760 {lab=cascode_foot}
N 1260 -830 1260 -760 {lab=cascode_foot}
N 1260 -760 1260 -730 {lab=cascode_foot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -1100 0 0 {name=CKICK model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {100 fF, about 18 nA
during a 10 us ramp} 480 -1185 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 -1130 1 0 {name=l10 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 -700 0 0 {name=MSENSE W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {80 times the unit density,
trips 0.1 V under the final line} 475 -655 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 -670 3 0 {name=l11 lab=VSS}
N 460 -700 460 -670 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 -900 0 1 {name=MKICK_LINE W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {follower, microamps
into the line} 240 -1010 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -930 1 0 {name=l12 lab=VDD}
C {lab_pin.sym} 320 -900 0 0 {name=l13 lab=VSS}
N 320 -870 320 -760 {lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 620 -1030 0 0 {name=MKICK_BIAS W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls bias_gate down} 655 -995 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 -1060 1 0 {name=l14 lab=bias_gate}
C {lab_pin.sym} 640 -1000 3 0 {name=l15 lab=VSS}
N 640 -1030 640 -1000 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 -800 0 0 {name=MKICK_PMOS W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls pmos_gate down} 655 -765 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 -830 1 0 {name=l16 lab=pmos_gate}
C {lab_pin.sym} 640 -770 3 0 {name=l17 lab=VSS}
N 640 -800 640 -770 {lab=VSS}
N 460 -1070 460 -1030 {lab=kick}
N 460 -1030 460 -900 {lab=kick}
N 460 -900 460 -730 {lab=kick}
N 360 -900 460 -900 {lab=kick}
N 460 -1030 540 -1030 {lab=kick}
N 540 -1030 600 -1030 {lab=kick}
N 540 -1030 540 -800 {lab=kick}
N 540 -800 600 -800 {lab=kick}
T {thermo1, nor} 60 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -240 0 0 {name=MTHERMO1_P1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -240 0 0 {name=l100 lab=B5}
C {lab_pin.sym} 120 -270 1 0 {name=l101 lab=VDD}
N 120 -240 120 -270 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 90 0 0 {name=MTHERMO1_N1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 90 0 0 {name=l102 lab=B5}
C {lab_pin.sym} 120 120 3 0 {name=l103 lab=VSS}
N 120 90 120 120 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -150 0 0 {name=MTHERMO1_P2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -150 0 0 {name=l104 lab=B4}
C {lab_pin.sym} 120 -150 2 0 {name=l105 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 280 90 0 0 {name=MTHERMO1_N2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 90 0 0 {name=l106 lab=B4}
C {lab_pin.sym} 300 120 3 0 {name=l107 lab=VSS}
N 300 90 300 120 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=MTHERMO1_P3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -60 0 0 {name=l108 lab=B3}
C {lab_pin.sym} 120 -60 2 0 {name=l109 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 90 0 0 {name=MTHERMO1_N3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 90 0 0 {name=l110 lab=B3}
C {lab_pin.sym} 480 120 3 0 {name=l111 lab=VSS}
N 480 90 480 120 {lab=VSS}
N 120 -210 120 -180 {lab=thermo1_1}
N 120 -120 120 -90 {lab=thermo1_2}
N 120 -30 120 0 {lab=thermo1_n}
N 120 0 120 60 {lab=thermo1_n}
N 120 0 300 0 {lab=thermo1_n}
N 300 0 300 60 {lab=thermo1_n}
N 300 0 480 0 {lab=thermo1_n}
N 480 0 480 60 {lab=thermo1_n}
N 480 0 580 0 {lab=thermo1_n}
C {lab_wire.sym} 510 0 2 0 {name=l112 sig_type=std_logic lab=thermo1_n}
T {thermo2, nor} 880 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -150 0 0 {name=MTHERMO2_P1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -150 0 0 {name=l120 lab=B5}
C {lab_pin.sym} 940 -180 1 0 {name=l121 lab=VDD}
N 940 -150 940 -180 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 920 90 0 0 {name=MTHERMO2_N1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 90 0 0 {name=l122 lab=B5}
C {lab_pin.sym} 940 120 3 0 {name=l123 lab=VSS}
N 940 90 940 120 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 920 -60 0 0 {name=MTHERMO2_P2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -60 0 0 {name=l124 lab=B4}
C {lab_pin.sym} 940 -60 2 0 {name=l125 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 90 0 0 {name=MTHERMO2_N2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 90 0 0 {name=l126 lab=B4}
C {lab_pin.sym} 1120 120 3 0 {name=l127 lab=VSS}
N 1120 90 1120 120 {lab=VSS}
N 940 -120 940 -90 {lab=thermo2_1}
N 940 -30 940 0 {lab=thermo2_n}
N 940 0 940 60 {lab=thermo2_n}
N 940 0 1120 0 {lab=thermo2_n}
N 1120 0 1120 60 {lab=thermo2_n}
N 1120 0 1220 0 {lab=thermo2_n}
C {lab_wire.sym} 1150 0 2 0 {name=l128 sig_type=std_logic lab=thermo2_n}
T {thermo3, and-or-invert} 1520 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -150 0 0 {name=MTHERMO3_P1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -150 0 0 {name=l140 lab=B4}
C {lab_pin.sym} 1580 -180 1 0 {name=l141 lab=VDD}
N 1580 -150 1580 -180 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -150 0 0 {name=MTHERMO3_P2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -150 0 0 {name=l142 lab=B3}
C {lab_pin.sym} 1760 -180 1 0 {name=l143 lab=VDD}
N 1760 -150 1760 -180 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -40 0 0 {name=MTHERMO3_P3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -40 0 0 {name=l144 lab=B5}
C {lab_pin.sym} 1580 -40 2 0 {name=l145 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 90 0 0 {name=MTHERMO3_N1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 90 0 0 {name=l146 lab=B4}
C {lab_pin.sym} 1580 90 2 0 {name=l147 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 210 0 0 {name=MTHERMO3_N2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 210 0 0 {name=l148 lab=B3}
C {lab_pin.sym} 1580 240 3 0 {name=l149 lab=VSS}
N 1580 210 1580 240 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1740 90 0 0 {name=MTHERMO3_N3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 90 0 0 {name=l150 lab=B5}
C {lab_pin.sym} 1760 120 3 0 {name=l151 lab=VSS}
N 1760 90 1760 120 {lab=VSS}
N 1580 -120 1580 -100 {lab=thermo3_pull_up}
N 1580 -100 1760 -100 {lab=thermo3_pull_up}
N 1760 -120 1760 -100 {lab=thermo3_pull_up}
N 1580 -100 1580 -70 {lab=thermo3_pull_up}
N 1580 -10 1580 0 {lab=thermo3_n}
N 1580 0 1580 60 {lab=thermo3_n}
N 1580 0 1760 0 {lab=thermo3_n}
N 1760 0 1760 60 {lab=thermo3_n}
N 1760 0 1860 0 {lab=thermo3_n}
N 1580 120 1580 180 {lab=thermo3_pull_down}
C {lab_wire.sym} 1790 0 2 0 {name=l152 sig_type=std_logic lab=thermo3_n}
T {thermo4, inverter} 2140 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -60 0 0 {name=MTHERMO4_P W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -90 1 0 {name=l160 lab=VDD}
N 2220 -60 2220 -90 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 60 0 0 {name=MTHERMO4_N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 90 3 0 {name=l161 lab=VSS}
N 2220 60 2220 90 {lab=VSS}
N 2180 -60 2160 -60 {lab=B5}
N 2160 -60 2160 0 {lab=B5}
N 2160 0 2160 60 {lab=B5}
N 2160 60 2180 60 {lab=B5}
N 2140 0 2160 0 {lab=B5}
C {lab_pin.sym} 2140 0 0 0 {name=l162 lab=B5}
N 2220 -30 2220 0 {lab=thermo4_n}
N 2220 0 2220 30 {lab=thermo4_n}
N 2220 0 2300 0 {lab=thermo4_n}
C {lab_pin.sym} 2300 0 2 0 {name=l163 lab=thermo4_n}
T {thermo5, or-and-invert} 60 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 580 0 0 {name=MTHERMO5_P1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 580 0 0 {name=l170 lab=B4}
C {lab_pin.sym} 120 550 1 0 {name=l171 lab=VDD}
N 120 580 120 550 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 660 0 0 {name=MTHERMO5_P2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 660 0 0 {name=l172 lab=B3}
C {lab_pin.sym} 120 660 2 0 {name=l173 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 280 660 0 0 {name=MTHERMO5_P3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 660 0 0 {name=l174 lab=B5}
C {lab_pin.sym} 300 630 1 0 {name=l175 lab=VDD}
N 300 660 300 630 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 790 0 0 {name=MTHERMO5_N1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 790 0 0 {name=l176 lab=B4}
C {lab_pin.sym} 120 790 2 0 {name=l177 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 790 0 0 {name=MTHERMO5_N2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 790 0 0 {name=l178 lab=B3}
C {lab_pin.sym} 300 790 2 0 {name=l179 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 940 0 0 {name=MTHERMO5_N3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 940 0 0 {name=l180 lab=B5}
C {lab_pin.sym} 120 970 3 0 {name=l181 lab=VSS}
N 120 940 120 970 {lab=VSS}
N 120 610 120 630 {lab=thermo5_pull_up}
N 120 690 120 700 {lab=thermo5_n}
N 120 700 120 760 {lab=thermo5_n}
N 120 700 300 700 {lab=thermo5_n}
N 300 690 300 700 {lab=thermo5_n}
N 300 700 300 760 {lab=thermo5_n}
N 300 700 400 700 {lab=thermo5_n}
N 120 820 120 850 {lab=thermo5_pull_down}
N 120 850 300 850 {lab=thermo5_pull_down}
N 300 820 300 850 {lab=thermo5_pull_down}
N 120 850 120 910 {lab=thermo5_pull_down}
C {lab_wire.sym} 330 700 2 0 {name=l182 sig_type=std_logic lab=thermo5_n}
T {thermo6, nand} 700 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 640 0 0 {name=MTHERMO6_P1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 640 0 0 {name=l190 lab=B5}
C {lab_pin.sym} 760 610 1 0 {name=l191 lab=VDD}
N 760 640 760 610 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 760 0 0 {name=MTHERMO6_N1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 760 0 0 {name=l192 lab=B5}
C {lab_pin.sym} 760 760 2 0 {name=l193 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 920 640 0 0 {name=MTHERMO6_P2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 640 0 0 {name=l194 lab=B4}
C {lab_pin.sym} 940 610 1 0 {name=l195 lab=VDD}
N 940 640 940 610 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 880 0 0 {name=MTHERMO6_N2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 880 0 0 {name=l196 lab=B4}
C {lab_pin.sym} 760 910 3 0 {name=l197 lab=VSS}
N 760 880 760 910 {lab=VSS}
N 760 670 760 700 {lab=thermo6_n}
N 760 700 760 730 {lab=thermo6_n}
N 760 700 940 700 {lab=thermo6_n}
N 940 670 940 700 {lab=thermo6_n}
N 940 700 1040 700 {lab=thermo6_n}
N 760 790 760 850 {lab=thermo6_1}
C {lab_wire.sym} 970 700 2 0 {name=l198 sig_type=std_logic lab=thermo6_n}
T {thermo7, nand} 1340 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 640 0 0 {name=MTHERMO7_P1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 640 0 0 {name=l200 lab=B5}
C {lab_pin.sym} 1400 610 1 0 {name=l201 lab=VDD}
N 1400 640 1400 610 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 760 0 0 {name=MTHERMO7_N1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 760 0 0 {name=l202 lab=B5}
C {lab_pin.sym} 1400 760 2 0 {name=l203 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 640 0 0 {name=MTHERMO7_P2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 640 0 0 {name=l204 lab=B4}
C {lab_pin.sym} 1580 610 1 0 {name=l205 lab=VDD}
N 1580 640 1580 610 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 880 0 0 {name=MTHERMO7_N2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 880 0 0 {name=l206 lab=B4}
C {lab_pin.sym} 1400 880 2 0 {name=l207 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1740 640 0 0 {name=MTHERMO7_P3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 640 0 0 {name=l208 lab=B3}
C {lab_pin.sym} 1760 610 1 0 {name=l209 lab=VDD}
N 1760 640 1760 610 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1000 0 0 {name=MTHERMO7_N3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 1000 0 0 {name=l210 lab=B3}
C {lab_pin.sym} 1400 1030 3 0 {name=l211 lab=VSS}
N 1400 1000 1400 1030 {lab=VSS}
N 1400 670 1400 700 {lab=thermo7_n}
N 1400 700 1400 730 {lab=thermo7_n}
N 1400 700 1580 700 {lab=thermo7_n}
N 1580 670 1580 700 {lab=thermo7_n}
N 1580 700 1760 700 {lab=thermo7_n}
N 1760 670 1760 700 {lab=thermo7_n}
N 1760 700 1860 700 {lab=thermo7_n}
N 1400 790 1400 850 {lab=thermo7_1}
N 1400 910 1400 970 {lab=thermo7_2}
C {lab_wire.sym} 1790 700 2 0 {name=l212 sig_type=std_logic lab=thermo7_n}
C {sky130_fd_pr/pfet_01v8.sym} 620 -60 0 0 {name=MTHERMO1_TRUE_P W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -90 1 0 {name=l300 lab=VDD}
N 640 -60 640 -90 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 60 0 0 {name=MTHERMO1_TRUE_N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 90 3 0 {name=l301 lab=VSS}
N 640 60 640 90 {lab=VSS}
N 600 -60 580 -60 {lab=thermo1_n}
N 580 -60 580 0 {lab=thermo1_n}
N 580 0 580 60 {lab=thermo1_n}
N 580 60 600 60 {lab=thermo1_n}
N 640 -30 640 0 {lab=thermo1}
N 640 0 640 30 {lab=thermo1}
N 640 0 720 0 {lab=thermo1}
C {lab_pin.sym} 720 0 2 0 {name=l302 lab=thermo1}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -60 0 0 {name=MTHERMO2_TRUE_P W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -90 1 0 {name=l303 lab=VDD}
N 1280 -60 1280 -90 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 60 0 0 {name=MTHERMO2_TRUE_N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 90 3 0 {name=l304 lab=VSS}
N 1280 60 1280 90 {lab=VSS}
N 1240 -60 1220 -60 {lab=thermo2_n}
N 1220 -60 1220 0 {lab=thermo2_n}
N 1220 0 1220 60 {lab=thermo2_n}
N 1220 60 1240 60 {lab=thermo2_n}
N 1280 -30 1280 0 {lab=thermo2}
N 1280 0 1280 30 {lab=thermo2}
N 1280 0 1360 0 {lab=thermo2}
C {lab_pin.sym} 1360 0 2 0 {name=l305 lab=thermo2}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -60 0 0 {name=MTHERMO3_TRUE_P W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -90 1 0 {name=l306 lab=VDD}
N 1920 -60 1920 -90 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 60 0 0 {name=MTHERMO3_TRUE_N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 90 3 0 {name=l307 lab=VSS}
N 1920 60 1920 90 {lab=VSS}
N 1880 -60 1860 -60 {lab=thermo3_n}
N 1860 -60 1860 0 {lab=thermo3_n}
N 1860 0 1860 60 {lab=thermo3_n}
N 1860 60 1880 60 {lab=thermo3_n}
N 1920 -30 1920 0 {lab=thermo3}
N 1920 0 1920 30 {lab=thermo3}
N 1920 0 2000 0 {lab=thermo3}
C {lab_pin.sym} 2000 0 2 0 {name=l308 lab=thermo3}
C {sky130_fd_pr/pfet_01v8.sym} 440 640 0 0 {name=MTHERMO5_TRUE_P W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 610 1 0 {name=l309 lab=VDD}
N 460 640 460 610 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 760 0 0 {name=MTHERMO5_TRUE_N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 790 3 0 {name=l310 lab=VSS}
N 460 760 460 790 {lab=VSS}
N 420 640 400 640 {lab=thermo5_n}
N 400 640 400 700 {lab=thermo5_n}
N 400 700 400 760 {lab=thermo5_n}
N 400 760 420 760 {lab=thermo5_n}
N 460 670 460 700 {lab=thermo5}
N 460 700 460 730 {lab=thermo5}
N 460 700 540 700 {lab=thermo5}
C {lab_pin.sym} 540 700 2 0 {name=l311 lab=thermo5}
C {sky130_fd_pr/pfet_01v8.sym} 1080 640 0 0 {name=MTHERMO6_TRUE_P W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 610 1 0 {name=l312 lab=VDD}
N 1100 640 1100 610 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 760 0 0 {name=MTHERMO6_TRUE_N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 790 3 0 {name=l313 lab=VSS}
N 1100 760 1100 790 {lab=VSS}
N 1060 640 1040 640 {lab=thermo6_n}
N 1040 640 1040 700 {lab=thermo6_n}
N 1040 700 1040 760 {lab=thermo6_n}
N 1040 760 1060 760 {lab=thermo6_n}
N 1100 670 1100 700 {lab=thermo6}
N 1100 700 1100 730 {lab=thermo6}
N 1100 700 1180 700 {lab=thermo6}
C {lab_pin.sym} 1180 700 2 0 {name=l314 lab=thermo6}
C {sky130_fd_pr/pfet_01v8.sym} 1900 640 0 0 {name=MTHERMO7_TRUE_P W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 610 1 0 {name=l315 lab=VDD}
N 1920 640 1920 610 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 760 0 0 {name=MTHERMO7_TRUE_N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 790 3 0 {name=l316 lab=VSS}
N 1920 760 1920 790 {lab=VSS}
N 1880 640 1860 640 {lab=thermo7_n}
N 1860 640 1860 700 {lab=thermo7_n}
N 1860 700 1860 760 {lab=thermo7_n}
N 1860 760 1880 760 {lab=thermo7_n}
N 1920 670 1920 700 {lab=thermo7}
N 1920 700 1920 730 {lab=thermo7}
N 1920 700 2000 700 {lab=thermo7}
C {lab_pin.sym} 2000 700 2 0 {name=l317 lab=thermo7}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -700 0 0 {name=MSEGMENT1[1:8] W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -700 0 0 {name=l400 lab=IB}
C {lab_pin.sym} 2520 -670 3 0 {name=l401 lab=VSS}
N 2520 -700 2520 -670 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -850 0 0 {name=MCASCODE_SEGMENT1 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -850 0 0 {name=l402 lab=cascode_gate}
C {lab_pin.sym} 2520 -850 2 0 {name=l403 lab=VSS}
N 2520 -820 2520 -730 {lab=segment1_drain}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -1000 0 0 {name=MDUMP_SEGMENT1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -1000 0 0 {name=l404 lab=thermo1}
C {lab_pin.sym} 2660 -1030 1 0 {name=l405 lab=VDD}
C {lab_pin.sym} 2660 -1000 2 0 {name=l406 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -1000 0 0 {name=MOUT_SEGMENT1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -1000 2 0 {name=l407 lab=VSS}
N 2420 -970 2420 -940 {lab=segment1_steer}
N 2420 -940 2520 -940 {lab=segment1_steer}
N 2520 -940 2660 -940 {lab=segment1_steer}
N 2660 -970 2660 -940 {lab=segment1_steer}
N 2520 -940 2520 -880 {lab=segment1_steer}
N 2420 -1030 2420 -1200 {lab=OUT}
C {lab_pin.sym} 2380 -1000 0 0 {name=l408 lab=thermo1_n}
C {sky130_fd_pr/nfet_01v8.sym} 2980 -700 0 0 {name=MSEGMENT2[1:8] W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -700 0 0 {name=l410 lab=IB}
C {lab_pin.sym} 3000 -670 3 0 {name=l411 lab=VSS}
N 3000 -700 3000 -670 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2980 -850 0 0 {name=MCASCODE_SEGMENT2 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -850 0 0 {name=l412 lab=cascode_gate}
C {lab_pin.sym} 3000 -850 2 0 {name=l413 lab=VSS}
N 3000 -820 3000 -730 {lab=segment2_drain}
C {sky130_fd_pr/nfet_01v8.sym} 3120 -1000 0 0 {name=MDUMP_SEGMENT2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 -1000 0 0 {name=l414 lab=thermo2}
C {lab_pin.sym} 3140 -1030 1 0 {name=l415 lab=VDD}
C {lab_pin.sym} 3140 -1000 2 0 {name=l416 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2880 -1000 0 0 {name=MOUT_SEGMENT2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 -1000 2 0 {name=l417 lab=VSS}
N 2900 -970 2900 -940 {lab=segment2_steer}
N 2900 -940 3000 -940 {lab=segment2_steer}
N 3000 -940 3140 -940 {lab=segment2_steer}
N 3140 -970 3140 -940 {lab=segment2_steer}
N 3000 -940 3000 -880 {lab=segment2_steer}
N 2900 -1030 2900 -1200 {lab=OUT}
C {lab_pin.sym} 2860 -1000 0 0 {name=l418 lab=thermo2_n}
C {sky130_fd_pr/nfet_01v8.sym} 3460 -700 0 0 {name=MSEGMENT3[1:8] W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3440 -700 0 0 {name=l420 lab=IB}
C {lab_pin.sym} 3480 -670 3 0 {name=l421 lab=VSS}
N 3480 -700 3480 -670 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3460 -850 0 0 {name=MCASCODE_SEGMENT3 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3440 -850 0 0 {name=l422 lab=cascode_gate}
C {lab_pin.sym} 3480 -850 2 0 {name=l423 lab=VSS}
N 3480 -820 3480 -730 {lab=segment3_drain}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -1000 0 0 {name=MDUMP_SEGMENT3 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 -1000 0 0 {name=l424 lab=thermo3}
C {lab_pin.sym} 3620 -1030 1 0 {name=l425 lab=VDD}
C {lab_pin.sym} 3620 -1000 2 0 {name=l426 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3360 -1000 0 0 {name=MOUT_SEGMENT3 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 -1000 2 0 {name=l427 lab=VSS}
N 3380 -970 3380 -940 {lab=segment3_steer}
N 3380 -940 3480 -940 {lab=segment3_steer}
N 3480 -940 3620 -940 {lab=segment3_steer}
N 3620 -970 3620 -940 {lab=segment3_steer}
N 3480 -940 3480 -880 {lab=segment3_steer}
N 3380 -1030 3380 -1200 {lab=OUT}
C {lab_pin.sym} 3340 -1000 0 0 {name=l428 lab=thermo3_n}
C {sky130_fd_pr/nfet_01v8.sym} 3940 -700 0 0 {name=MSEGMENT4[1:8] W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -700 0 0 {name=l430 lab=IB}
C {lab_pin.sym} 3960 -670 3 0 {name=l431 lab=VSS}
N 3960 -700 3960 -670 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3940 -850 0 0 {name=MCASCODE_SEGMENT4 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -850 0 0 {name=l432 lab=cascode_gate}
C {lab_pin.sym} 3960 -850 2 0 {name=l433 lab=VSS}
N 3960 -820 3960 -730 {lab=segment4_drain}
C {sky130_fd_pr/nfet_01v8.sym} 4080 -1000 0 0 {name=MDUMP_SEGMENT4 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4060 -1000 0 0 {name=l434 lab=B5}
C {lab_pin.sym} 4100 -1030 1 0 {name=l435 lab=VDD}
C {lab_pin.sym} 4100 -1000 2 0 {name=l436 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3840 -1000 0 0 {name=MOUT_SEGMENT4 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 -1000 2 0 {name=l437 lab=VSS}
N 3860 -970 3860 -940 {lab=segment4_steer}
N 3860 -940 3960 -940 {lab=segment4_steer}
N 3960 -940 4100 -940 {lab=segment4_steer}
N 4100 -970 4100 -940 {lab=segment4_steer}
N 3960 -940 3960 -880 {lab=segment4_steer}
N 3860 -1030 3860 -1200 {lab=OUT}
C {lab_pin.sym} 3820 -1000 0 0 {name=l438 lab=thermo4_n}
C {sky130_fd_pr/nfet_01v8.sym} 4420 -700 0 0 {name=MSEGMENT5[1:8] W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4400 -700 0 0 {name=l440 lab=IB}
C {lab_pin.sym} 4440 -670 3 0 {name=l441 lab=VSS}
N 4440 -700 4440 -670 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4420 -850 0 0 {name=MCASCODE_SEGMENT5 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4400 -850 0 0 {name=l442 lab=cascode_gate}
C {lab_pin.sym} 4440 -850 2 0 {name=l443 lab=VSS}
N 4440 -820 4440 -730 {lab=segment5_drain}
C {sky130_fd_pr/nfet_01v8.sym} 4560 -1000 0 0 {name=MDUMP_SEGMENT5 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4540 -1000 0 0 {name=l444 lab=thermo5}
C {lab_pin.sym} 4580 -1030 1 0 {name=l445 lab=VDD}
C {lab_pin.sym} 4580 -1000 2 0 {name=l446 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4320 -1000 0 0 {name=MOUT_SEGMENT5 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4340 -1000 2 0 {name=l447 lab=VSS}
N 4340 -970 4340 -940 {lab=segment5_steer}
N 4340 -940 4440 -940 {lab=segment5_steer}
N 4440 -940 4580 -940 {lab=segment5_steer}
N 4580 -970 4580 -940 {lab=segment5_steer}
N 4440 -940 4440 -880 {lab=segment5_steer}
N 4340 -1030 4340 -1200 {lab=OUT}
C {lab_pin.sym} 4300 -1000 0 0 {name=l448 lab=thermo5_n}
C {sky130_fd_pr/nfet_01v8.sym} 4900 -700 0 0 {name=MSEGMENT6[1:8] W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4880 -700 0 0 {name=l450 lab=IB}
C {lab_pin.sym} 4920 -670 3 0 {name=l451 lab=VSS}
N 4920 -700 4920 -670 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4900 -850 0 0 {name=MCASCODE_SEGMENT6 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4880 -850 0 0 {name=l452 lab=cascode_gate}
C {lab_pin.sym} 4920 -850 2 0 {name=l453 lab=VSS}
N 4920 -820 4920 -730 {lab=segment6_drain}
C {sky130_fd_pr/nfet_01v8.sym} 5040 -1000 0 0 {name=MDUMP_SEGMENT6 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 -1000 0 0 {name=l454 lab=thermo6}
C {lab_pin.sym} 5060 -1030 1 0 {name=l455 lab=VDD}
C {lab_pin.sym} 5060 -1000 2 0 {name=l456 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -1000 0 0 {name=MOUT_SEGMENT6 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -1000 2 0 {name=l457 lab=VSS}
N 4820 -970 4820 -940 {lab=segment6_steer}
N 4820 -940 4920 -940 {lab=segment6_steer}
N 4920 -940 5060 -940 {lab=segment6_steer}
N 5060 -970 5060 -940 {lab=segment6_steer}
N 4920 -940 4920 -880 {lab=segment6_steer}
N 4820 -1030 4820 -1200 {lab=OUT}
C {lab_pin.sym} 4780 -1000 0 0 {name=l458 lab=thermo6_n}
C {sky130_fd_pr/nfet_01v8.sym} 5380 -700 0 0 {name=MSEGMENT7[1:8] W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5360 -700 0 0 {name=l460 lab=IB}
C {lab_pin.sym} 5400 -670 3 0 {name=l461 lab=VSS}
N 5400 -700 5400 -670 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5380 -850 0 0 {name=MCASCODE_SEGMENT7 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5360 -850 0 0 {name=l462 lab=cascode_gate}
C {lab_pin.sym} 5400 -850 2 0 {name=l463 lab=VSS}
N 5400 -820 5400 -730 {lab=segment7_drain}
C {sky130_fd_pr/nfet_01v8.sym} 5520 -1000 0 0 {name=MDUMP_SEGMENT7 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5500 -1000 0 0 {name=l464 lab=thermo7}
C {lab_pin.sym} 5540 -1030 1 0 {name=l465 lab=VDD}
C {lab_pin.sym} 5540 -1000 2 0 {name=l466 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5280 -1000 0 0 {name=MOUT_SEGMENT7 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5300 -1000 2 0 {name=l467 lab=VSS}
N 5300 -970 5300 -940 {lab=segment7_steer}
N 5300 -940 5400 -940 {lab=segment7_steer}
N 5400 -940 5540 -940 {lab=segment7_steer}
N 5540 -970 5540 -940 {lab=segment7_steer}
N 5400 -940 5400 -880 {lab=segment7_steer}
N 5300 -1030 5300 -1200 {lab=OUT}
C {lab_pin.sym} 5260 -1000 0 0 {name=l468 lab=thermo7_n}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -60 0 0 {name=MB2_INVERT_P W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -90 1 0 {name=l500 lab=VDD}
N 2620 -60 2620 -90 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 60 0 0 {name=MB2_INVERT_N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 90 3 0 {name=l501 lab=VSS}
N 2620 60 2620 90 {lab=VSS}
N 2580 -60 2560 -60 {lab=B2}
N 2560 -60 2560 0 {lab=B2}
N 2560 0 2560 60 {lab=B2}
N 2560 60 2580 60 {lab=B2}
N 2540 0 2560 0 {lab=B2}
C {lab_pin.sym} 2540 0 0 0 {name=l502 lab=B2}
N 2620 -30 2620 0 {lab=b2_n}
N 2620 0 2620 30 {lab=b2_n}
N 2620 0 2780 0 {lab=b2_n}
C {sky130_fd_pr/nfet_01v8.sym} 2900 300 0 0 {name=MBIT2[1:4] W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 300 0 0 {name=l510 lab=IB}
C {lab_pin.sym} 2920 330 3 0 {name=l511 lab=VSS}
N 2920 300 2920 330 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2900 150 0 0 {name=MCASCODE_BIT2 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 150 0 0 {name=l512 lab=cascode_gate}
C {lab_pin.sym} 2920 150 2 0 {name=l513 lab=VSS}
N 2920 180 2920 270 {lab=bit2_drain}
C {sky130_fd_pr/nfet_01v8.sym} 3040 0 0 0 {name=MDUMP_BIT2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 0 0 0 {name=l514 lab=B2}
C {lab_pin.sym} 3060 -30 1 0 {name=l515 lab=VDD}
C {lab_pin.sym} 3060 0 2 0 {name=l516 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MOUT_BIT2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 0 2 0 {name=l517 lab=VSS}
N 2820 30 2820 60 {lab=bit2_steer}
N 2820 60 2920 60 {lab=bit2_steer}
N 2920 60 3060 60 {lab=bit2_steer}
N 3060 30 3060 60 {lab=bit2_steer}
N 2920 60 2920 120 {lab=bit2_steer}
N 2820 -30 2820 -200 {lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 3260 -60 0 0 {name=MB1_INVERT_P W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 -90 1 0 {name=l530 lab=VDD}
N 3280 -60 3280 -90 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3260 60 0 0 {name=MB1_INVERT_N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 90 3 0 {name=l531 lab=VSS}
N 3280 60 3280 90 {lab=VSS}
N 3240 -60 3220 -60 {lab=B1}
N 3220 -60 3220 0 {lab=B1}
N 3220 0 3220 60 {lab=B1}
N 3220 60 3240 60 {lab=B1}
N 3200 0 3220 0 {lab=B1}
C {lab_pin.sym} 3200 0 0 0 {name=l532 lab=B1}
N 3280 -30 3280 0 {lab=b1_n}
N 3280 0 3280 30 {lab=b1_n}
N 3280 0 3440 0 {lab=b1_n}
C {sky130_fd_pr/nfet_01v8.sym} 3560 300 0 0 {name=MBIT1[1:2] W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3540 300 0 0 {name=l540 lab=IB}
C {lab_pin.sym} 3580 330 3 0 {name=l541 lab=VSS}
N 3580 300 3580 330 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3560 150 0 0 {name=MCASCODE_BIT1 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3540 150 0 0 {name=l542 lab=cascode_gate}
C {lab_pin.sym} 3580 150 2 0 {name=l543 lab=VSS}
N 3580 180 3580 270 {lab=bit1_drain}
C {sky130_fd_pr/nfet_01v8.sym} 3700 0 0 0 {name=MDUMP_BIT1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3680 0 0 0 {name=l544 lab=B1}
C {lab_pin.sym} 3720 -30 1 0 {name=l545 lab=VDD}
C {lab_pin.sym} 3720 0 2 0 {name=l546 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3460 0 0 0 {name=MOUT_BIT1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 0 2 0 {name=l547 lab=VSS}
N 3480 30 3480 60 {lab=bit1_steer}
N 3480 60 3580 60 {lab=bit1_steer}
N 3580 60 3720 60 {lab=bit1_steer}
N 3720 30 3720 60 {lab=bit1_steer}
N 3580 60 3580 120 {lab=bit1_steer}
N 3480 -30 3480 -200 {lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 3920 -60 0 0 {name=MB0_INVERT_P W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3940 -90 1 0 {name=l560 lab=VDD}
N 3940 -60 3940 -90 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3920 60 0 0 {name=MB0_INVERT_N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3940 90 3 0 {name=l561 lab=VSS}
N 3940 60 3940 90 {lab=VSS}
N 3900 -60 3880 -60 {lab=B0}
N 3880 -60 3880 0 {lab=B0}
N 3880 0 3880 60 {lab=B0}
N 3880 60 3900 60 {lab=B0}
N 3860 0 3880 0 {lab=B0}
C {lab_pin.sym} 3860 0 0 0 {name=l562 lab=B0}
N 3940 -30 3940 0 {lab=b0_n}
N 3940 0 3940 30 {lab=b0_n}
N 3940 0 4100 0 {lab=b0_n}
C {sky130_fd_pr/nfet_01v8.sym} 4220 300 0 0 {name=MBIT0 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4200 300 0 0 {name=l570 lab=IB}
C {lab_pin.sym} 4240 330 3 0 {name=l571 lab=VSS}
N 4240 300 4240 330 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4220 150 0 0 {name=MCASCODE_BIT0 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4200 150 0 0 {name=l572 lab=cascode_gate}
C {lab_pin.sym} 4240 150 2 0 {name=l573 lab=VSS}
N 4240 180 4240 270 {lab=bit0_drain}
C {sky130_fd_pr/nfet_01v8.sym} 4360 0 0 0 {name=MDUMP_BIT0 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4340 0 0 0 {name=l574 lab=B0}
C {lab_pin.sym} 4380 -30 1 0 {name=l575 lab=VDD}
C {lab_pin.sym} 4380 0 2 0 {name=l576 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4120 0 0 0 {name=MOUT_BIT0 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4140 0 2 0 {name=l577 lab=VSS}
N 4140 30 4140 60 {lab=bit0_steer}
N 4140 60 4240 60 {lab=bit0_steer}
N 4240 60 4380 60 {lab=bit0_steer}
N 4380 30 4380 60 {lab=bit0_steer}
N 4240 60 4240 120 {lab=bit0_steer}
N 4140 -30 4140 -200 {lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -60 0 0 {name=MHALF_INVERT_P W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 -90 1 0 {name=l600 lab=VDD}
N 4620 -60 4620 -90 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4600 60 0 0 {name=MHALF_INVERT_N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 90 3 0 {name=l601 lab=VSS}
N 4620 60 4620 90 {lab=VSS}
N 4580 -60 4560 -60 {lab=HALF}
N 4560 -60 4560 0 {lab=HALF}
N 4560 0 4560 60 {lab=HALF}
N 4560 60 4580 60 {lab=HALF}
N 4540 0 4560 0 {lab=HALF}
C {lab_pin.sym} 4540 0 0 0 {name=l602 lab=HALF}
N 4620 -30 4620 0 {lab=half_n}
N 4620 0 4620 30 {lab=half_n}
N 4620 0 4780 0 {lab=half_n}
C {sky130_fd_pr/nfet_01v8.sym} 5020 450 0 0 {name=MHALF W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one unit for both halves} 5055 495 0 0 0.15 0.15 {}
C {lab_pin.sym} 5000 450 0 0 {name=l603 lab=IB}
C {lab_pin.sym} 5040 480 3 0 {name=l604 lab=VSS}
N 5040 450 5040 480 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4900 300 0 0 {name=MSPLIT_HALF W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {40 um2 splitter,
1% sigma on the half} 5290 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 4880 300 0 0 {name=l605 lab=cascode_gate}
C {lab_pin.sym} 4920 300 2 0 {name=l606 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4900 150 0 0 {name=MCASCODE_HALF W=10 L=0.5 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {wide, sits 0.2 V under
the splitter gate} 5290 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 4880 150 0 0 {name=l607 lab=cascode_gate}
C {lab_pin.sym} 4920 150 2 0 {name=l608 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5180 300 0 0 {name=MSPLIT_OFFSET W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5160 300 0 0 {name=l609 lab=cascode_gate}
C {lab_pin.sym} 5200 300 2 0 {name=l610 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5180 150 0 0 {name=MCASCODE_OFFSET W=10 L=0.5 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5160 150 0 0 {name=l611 lab=cascode_gate}
C {lab_pin.sym} 5200 150 2 0 {name=l612 lab=VSS}
N 4920 180 4920 270 {lab=half_split}
N 5200 180 5200 270 {lab=offset_split}
N 4920 330 4920 360 {lab=half_drain}
N 4920 360 5040 360 {lab=half_drain}
N 5040 360 5200 360 {lab=half_drain}
N 5200 330 5200 360 {lab=half_drain}
N 5040 360 5040 420 {lab=half_drain}
N 5200 120 5200 -200 {lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 5040 0 0 0 {name=MDUMP_HALF W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 0 0 0 {name=l613 lab=HALF}
C {lab_pin.sym} 5060 -30 1 0 {name=l614 lab=VDD}
C {lab_pin.sym} 5060 0 2 0 {name=l615 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 0 0 0 {name=MOUT_HALF W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 0 2 0 {name=l616 lab=VSS}
N 4820 30 4820 60 {lab=half_steer}
N 4820 60 4920 60 {lab=half_steer}
N 4920 60 5060 60 {lab=half_steer}
N 5060 30 5060 60 {lab=half_steer}
N 4920 60 4920 120 {lab=half_steer}
N 4820 -30 4820 -200 {lab=OUT}
T {eight units, no carry at mid-scale} 2535 -655 0 0 0.15 0.15 {}
T {small switch, in triode towards OUT} 2675 -955 0 0 0.15 0.15 {}
T {four units} 2935 345 0 0 0.15 0.15 {}
T {two units} 3595 345 0 0 0.15 0.15 {}
T {one unit} 4255 345 0 0 0.15 0.15 {}
N 1920 -1200 2420 -1200 {lab=OUT}
N 2420 -1200 2900 -1200 {lab=OUT}
N 2900 -1200 3380 -1200 {lab=OUT}
N 3380 -1200 3860 -1200 {lab=OUT}
N 3860 -1200 4340 -1200 {lab=OUT}
N 4340 -1200 4820 -1200 {lab=OUT}
N 4820 -1200 5300 -1200 {lab=OUT}
N 5300 -1200 5700 -1200 {lab=OUT}
N 5700 -1200 5700 -700 {lab=OUT}
N 5700 -700 5700 -200 {lab=OUT}
N 2820 -200 3480 -200 {lab=OUT}
N 3480 -200 4140 -200 {lab=OUT}
N 4140 -200 4820 -200 {lab=OUT}
N 4820 -200 5200 -200 {lab=OUT}
N 5200 -200 5700 -200 {lab=OUT}
N 5700 -700 5780 -700 {lab=OUT}
N 5780 -700 5860 -700 {lab=OUT}
C {capa.sym} 5780 -640 0 0 {name=C1 value=10f m=1}
T {wire estimate} 5795 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 5780 -610 3 0 {name=l700 lab=VSS}
N 5780 -700 5780 -670 {lab=OUT}
C {capa.sym} 100 -700 0 0 {name=C2 value=20f m=1}
T {wire estimate} 115 -660 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 -670 3 0 {name=l701 lab=VSS}
N 100 -760 100 -730 {lab=IB}
C {capa.sym} 1380 -900 0 0 {name=C3 value=10f m=1}
T {wire estimate} 1395 -860 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 -870 3 0 {name=l702 lab=VSS}
N 1380 -960 1380 -930 {lab=cascode_gate}
C {capa.sym} 1780 -1040 0 0 {name=C4 value=5f m=1}
T {wire estimate} 1795 -1000 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 -1010 3 0 {name=l703 lab=VSS}
N 1780 -1100 1780 -1070 {lab=pmos_gate}
