v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: strongarm with isolated inputs, decision held in a set-reset latch} -200 -960 0 0 0.5 0.5 {}
T {input isolation} -20 -260 0 0 0.35 0.35 {}
T {a local capacitor on each gate supplies the charge that the strobe
pulls onto the pair, so the unequal impedances of OUT and VREF
only see it after the decision. without it the offset exceeded 20 mV} -20 -210 0 0 0.15 0.15 {}
T {strongarm} 480 -700 0 0 0.35 0.35 {}
T {the weak tail and the latch node capacitors spread the decision over
about 10 ns. a decision inside one default time step came out wrong
at ff even with 60 mV at the input} 480 -650 0 0 0.15 0.15 {}
T {latch node buffers} 1520 -800 0 0 0.35 0.35 {}
T {inverters give the latch nodes the same load whatever
the held output, and their low threshold ignores the
partial dip of the losing node (1.0 V at ss)} 1520 -750 0 0 0.15 0.15 {}
T {set-reset latch, holds through precharge} 1960 -900 0 0 0.35 0.35 {}
T {the keeper is weak and slow on purpose. a latch of minimum devices
resolves in picoseconds, and under the default step control a 2 ns
step found its other stable state, which flipped the output} 1960 -850 0 0 0.15 0.15 {}
T {output driver} 2600 -460 0 0 0.35 0.35 {}
C {iopin.sym} -200 -880 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -850 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 0 0 0 {name=p3 lab=INP}
C {ipin.sym} 0 300 0 0 {name=p4 lab=INN}
C {ipin.sym} -200 -820 0 0 {name=p5 lab=CLK}
C {opin.sym} 2760 -240 0 0 {name=p6 lab=OUT}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 0 3 0 {name=RINP W=0.35 L=95 model=res_high_po_0p35 spiceprefix=X mult=1}
T {about 100 kOhm} 150 70 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 20 3 0 {name=l1 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 300 3 0 {name=RINN W=0.35 L=95 model=res_high_po_0p35 spiceprefix=X mult=1}
T {about 100 kOhm} 150 370 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 320 3 0 {name=l2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 60 0 0 {name=CINP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {100 fF, 10 ns with the resistor} 360 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 90 3 0 {name=l3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 360 0 0 {name=CINN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {100 fF, 10 ns with the resistor} 360 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 390 3 0 {name=l4 lab=VSS}
N 0 0 100 0 {lab=INP}
N 100 0 170 0 {lab=INP}
N 100 0 100 30 {lab=INP}
N 230 0 340 0 {lab=gate_p}
N 340 0 860 0 {lab=gate_p}
N 340 0 340 30 {lab=gate_p}
N 0 300 100 300 {lab=INN}
N 100 300 170 300 {lab=INN}
N 100 300 100 330 {lab=INN}
N 230 300 340 300 {lab=gate_n}
N 340 300 1200 300 {lab=gate_n}
N 340 300 340 330 {lab=gate_n}
N 1200 300 1200 0 {lab=gate_n}
N 1200 0 1140 0 {lab=gate_n}
C {sky130_fd_pr/nfet_01v8.sym} 980 160 0 0 {name=MTAIL W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak tail, slow integration} 1015 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 160 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 1000 190 3 0 {name=l6 lab=VSS}
N 1000 160 1000 190 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=MINP W=4 L=0.8 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {3.2 um2, about 2.7 mV sigma for the pair} 910 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 0 2 0 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 1 {name=MINN W=4 L=0.8 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 0 0 0 {name=l8 lab=VSS}
N 900 30 900 90 {lab=tail}
N 900 90 1000 90 {lab=tail}
N 1000 90 1100 90 {lab=tail}
N 1100 90 1100 30 {lab=tail}
N 1000 90 1000 130 {lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 920 -140 0 1 {name=MCROSSNP W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {longer than minimum
for latch offset} 1115 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 -140 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -140 0 0 {name=MCROSSNN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -140 2 0 {name=l10 lab=VSS}
N 900 -110 900 -70 {lab=drain_p}
N 900 -70 900 -30 {lab=drain_p}
N 1100 -110 1100 -70 {lab=drain_n}
N 1100 -70 1100 -30 {lab=drain_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -320 0 1 {name=MCROSSPP W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt, stops the losing node higher at ss} 940 -430 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 -350 1 0 {name=l11 lab=VDD}
N 900 -320 900 -350 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -320 0 0 {name=MCROSSPN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 -350 1 0 {name=l12 lab=VDD}
N 1100 -320 1100 -350 {lab=VDD}
N 900 -290 900 -270 {lab=latch_p}
N 900 -270 900 -250 {lab=latch_p}
N 900 -250 900 -210 {lab=latch_p}
N 900 -210 900 -170 {lab=latch_p}
N 1100 -290 1100 -270 {lab=latch_n}
N 1100 -270 1100 -190 {lab=latch_n}
N 1100 -190 1100 -170 {lab=latch_n}
N 940 -320 940 -190 {lab=latch_n}
N 940 -190 940 -140 {lab=latch_n}
N 940 -190 1100 -190 {lab=latch_n}
N 1060 -320 1060 -250 {lab=latch_p}
N 1060 -250 1060 -140 {lab=latch_p}
N 900 -250 1060 -250 {lab=latch_p}
N 1060 -250 1540 -250 {lab=latch_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -150 0 0 {name=CLATP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {about 50 fF, slows regeneration} 400 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 -120 3 0 {name=l13 lab=VSS}
N 500 -210 500 -180 {lab=latch_p}
N 500 -210 900 -210 {lab=latch_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -130 0 0 {name=CLATN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -100 3 0 {name=l14 lab=VSS}
N 1100 -190 1500 -190 {lab=latch_n}
N 1500 -190 1500 -160 {lab=latch_n}
N 1500 -190 1560 -190 {lab=latch_n}
C {sky130_fd_pr/pfet_01v8.sym} 740 -320 0 1 {name=MPRELP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, 500 ns to precharge} 560 -430 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 -350 1 0 {name=l15 lab=VDD}
C {lab_pin.sym} 760 -320 2 0 {name=l16 lab=CLK}
N 720 -320 720 -350 {lab=VDD}
N 720 -290 720 -270 {lab=latch_p}
N 720 -270 900 -270 {lab=latch_p}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -320 0 0 {name=MPRELN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -350 1 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1300 -320 0 0 {name=l18 lab=CLK}
N 1340 -320 1340 -350 {lab=VDD}
N 1340 -290 1340 -270 {lab=latch_n}
N 1100 -270 1340 -270 {lab=latch_n}
C {sky130_fd_pr/pfet_01v8.sym} 740 -100 0 1 {name=MPREDP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -130 1 0 {name=l19 lab=VDD}
C {lab_pin.sym} 760 -100 2 0 {name=l20 lab=CLK}
N 720 -100 720 -130 {lab=VDD}
N 720 -70 900 -70 {lab=drain_p}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -100 0 0 {name=MPREDN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -130 1 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1300 -100 0 0 {name=l22 lab=CLK}
N 1340 -100 1340 -130 {lab=VDD}
N 1100 -70 1340 -70 {lab=drain_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 -360 0 0 {name=MBUFNP W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {strong lvt pull-down, trips near 0.6 V} 1680 -320 0 0 0.15 0.15 {}
C {lab_pin.sym} 1660 -330 3 0 {name=l23 lab=VSS}
N 1660 -360 1660 -330 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -480 0 0 {name=MBUFPP W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak pull-up for a low threshold} 1680 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1660 -510 1 0 {name=l24 lab=VDD}
N 1660 -480 1660 -510 {lab=VDD}
N 1660 -450 1660 -420 {lab=decide_p}
N 1660 -420 1660 -390 {lab=decide_p}
N 1660 -420 1960 -420 {lab=decide_p}
N 1620 -480 1600 -480 {lab=latch_p}
N 1600 -480 1600 -420 {lab=latch_p}
N 1600 -420 1600 -360 {lab=latch_p}
N 1600 -360 1620 -360 {lab=latch_p}
N 1540 -250 1540 -420 {lab=latch_p}
N 1540 -420 1600 -420 {lab=latch_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 60 0 0 {name=MBUFNN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 90 3 0 {name=l25 lab=VSS}
N 1660 60 1660 90 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -60 0 0 {name=MBUFPN W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -90 1 0 {name=l26 lab=VDD}
N 1660 -60 1660 -90 {lab=VDD}
N 1660 -30 1660 0 {lab=decide_n}
N 1660 0 1660 30 {lab=decide_n}
N 1660 0 2400 0 {lab=decide_n}
N 1620 -60 1600 -60 {lab=latch_n}
N 1600 -60 1600 0 {lab=latch_n}
N 1600 0 1600 60 {lab=latch_n}
N 1600 60 1620 60 {lab=latch_n}
N 1560 -190 1560 0 {lab=latch_n}
N 1560 0 1600 0 {lab=latch_n}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -420 0 0 {name=MSET W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {overrides the keeper} 2015 -385 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 -390 3 0 {name=l27 lab=VSS}
N 2000 -420 2000 -390 {lab=VSS}
N 2000 -450 2000 -480 {lab=hold_b}
N 2000 -480 2120 -480 {lab=hold_b}
N 2120 -480 2220 -480 {lab=hold_b}
C {sky130_fd_pr/nfet_01v8.sym} 2420 0 0 0 {name=MRESET W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {overrides the keeper} 2455 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 2440 30 3 0 {name=l28 lab=VSS}
N 2440 0 2440 30 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -420 0 1 {name=MKEEPNB W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -390 3 0 {name=l29 lab=VSS}
N 2220 -420 2220 -390 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -540 0 1 {name=MKEEPPB W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak keeper, long for gate load} 2290 -610 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 -570 1 0 {name=l30 lab=VDD}
N 2220 -540 2220 -570 {lab=VDD}
N 2220 -510 2220 -480 {lab=hold_b}
N 2220 -480 2220 -450 {lab=hold_b}
N 2260 -540 2280 -540 {lab=hold}
N 2280 -540 2280 -480 {lab=hold}
N 2280 -480 2280 -420 {lab=hold}
N 2280 -420 2260 -420 {lab=hold}
N 2280 -480 2440 -480 {lab=hold}
N 2440 -480 2440 -180 {lab=hold}
N 2440 -180 2440 -30 {lab=hold}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -120 0 0 {name=MKEEPN W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -90 3 0 {name=l31 lab=VSS}
N 2320 -120 2320 -90 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -240 0 0 {name=MKEEPP W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -270 1 0 {name=l32 lab=VDD}
N 2320 -240 2320 -270 {lab=VDD}
N 2320 -210 2320 -180 {lab=hold}
N 2320 -180 2320 -150 {lab=hold}
N 2320 -180 2440 -180 {lab=hold}
N 2280 -240 2260 -240 {lab=hold_b}
N 2260 -240 2260 -180 {lab=hold_b}
N 2260 -180 2260 -120 {lab=hold_b}
N 2260 -120 2280 -120 {lab=hold_b}
N 2120 -480 2120 -180 {lab=hold_b}
N 2120 -180 2260 -180 {lab=hold_b}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=MOUTP W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives a kit buffer} 2640 -130 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 -330 1 0 {name=l33 lab=VDD}
N 2620 -300 2620 -330 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -180 0 0 {name=MOUTN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -150 3 0 {name=l34 lab=VSS}
N 2620 -180 2620 -150 {lab=VSS}
N 2000 -480 2000 -660 {lab=hold_b}
N 2000 -660 2560 -660 {lab=hold_b}
N 2560 -660 2560 -300 {lab=hold_b}
N 2560 -300 2560 -180 {lab=hold_b}
N 2560 -300 2580 -300 {lab=hold_b}
N 2560 -180 2580 -180 {lab=hold_b}
N 2620 -270 2620 -240 {lab=OUT}
N 2620 -240 2620 -210 {lab=OUT}
N 2620 -240 2760 -240 {lab=OUT}
C {capa.sym} 100 60 0 0 {name=CW1 value=2f m=1}
T {wire estimate} 115 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 90 3 0 {name=l35 lab=VSS}
C {capa.sym} 100 360 0 0 {name=CW2 value=2f m=1}
T {wire estimate} 115 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 390 3 0 {name=l36 lab=VSS}
