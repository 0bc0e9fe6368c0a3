v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {squarer: up-down translinear loop, T = I3 + I4 with I3 I4 = Ib^2} -80 -760 0 0 0.5 0.5 {}
T {loop sum T} 140 -640 0 0 0.35 0.35 {}
T {half T} 740 -640 0 0 0.35 0.35 {}
T {T copy to the output} 1140 -640 0 0 0.35 0.35 {}
T {loop bias Ib = IB - T/2} 880 -180 0 0 0.35 0.35 {}
T {translinear loop} 240 160 0 0 0.35 0.35 {}
T {tail copy, I4 - I3 = Ix} -100 320 0 0 0.35 0.35 {}
C {iopin.sym} -300 -720 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -690 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -660 0 0 {name=p3 lab=IB}
C {ipin.sym} -300 -630 0 0 {name=p4 lab=VCP}
C {ipin.sym} -300 -600 0 0 {name=p5 lab=VCN}
C {iopin.sym} 100 60 0 1 {name=p6 lab=X}
C {iopin.sym} 1500 -300 0 0 {name=p7 lab=TOUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MA W=96 L=0.5 nf=24 mult=1 ad=13.92 as=15.08 pd=102.96 ps=111.54 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {48 um2, w/l 192 holds 225 nA in weak inversion} -160 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 0 2 0 {name=l1 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MB W=96 L=0.5 nf=24 mult=1 ad=13.92 as=15.08 pd=102.96 ps=111.54 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {carries I4} 230 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 0 2 0 {name=l2 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MC W=96 L=0.5 nf=24 mult=1 ad=13.92 as=15.08 pd=102.96 ps=111.54 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {bias device, shares x with MB} 430 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 0 2 0 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MD W=96 L=0.5 nf=24 mult=1 ad=13.92 as=15.08 pd=102.96 ps=111.54 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {carries I3, shares s with MA} 630 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 0 2 0 {name=l4 lab=VSS}
N 20 -30 20 -60 {lab=a}
N 20 -60 20 -90 {lab=a}
N -20 0 -40 0 {lab=a}
N -40 0 -40 -60 {lab=a}
N -40 -60 20 -60 {lab=a}
N 20 -60 160 -60 {lab=a}
N 160 -60 160 0 {lab=a}
N 160 0 180 0 {lab=a}
N 220 -30 220 -90 {lab=da}
N 420 -30 420 -60 {lab=b}
N 420 -60 420 -90 {lab=b}
N 380 0 360 0 {lab=b}
N 360 0 360 -60 {lab=b}
N 360 -60 420 -60 {lab=b}
N 420 -60 560 -60 {lab=b}
N 560 -60 560 0 {lab=b}
N 560 0 580 0 {lab=b}
N 620 -30 620 -90 {lab=db}
N 20 30 20 100 {lab=s}
N 620 30 620 100 {lab=s}
N 20 100 240 100 {lab=s}
N 240 100 620 100 {lab=s}
N 220 30 220 60 {lab=X}
N 420 30 420 60 {lab=X}
N 220 60 320 60 {lab=X}
N 320 60 420 60 {lab=X}
N 100 60 220 60 {lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -120 0 0 {name=MAK W=16 L=0.5 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {stacked diode, cascode bias} -200 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -120 2 0 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -120 0 0 {name=MBK W=16 L=0.5 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {holds the MB drain near a} 230 -130 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -120 2 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -120 0 0 {name=MCK W=16 L=0.5 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {stacked diode} 430 -130 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -120 2 0 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -120 0 0 {name=MDK W=16 L=0.5 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {holds the MD drain near b} 630 -130 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -120 2 0 {name=l8 lab=VSS}
N 20 -150 20 -180 {lab=ca}
N -20 -120 -40 -120 {lab=ca}
N -40 -120 -40 -180 {lab=ca}
N -40 -180 20 -180 {lab=ca}
N 20 -180 160 -180 {lab=ca}
N 160 -180 160 -120 {lab=ca}
N 160 -120 180 -120 {lab=ca}
N 20 -200 20 -180 {lab=ca}
N 420 -150 420 -180 {lab=cb}
N 380 -120 360 -120 {lab=cb}
N 360 -120 360 -180 {lab=cb}
N 360 -180 420 -180 {lab=cb}
N 420 -180 560 -180 {lab=cb}
N 560 -180 560 -120 {lab=cb}
N 560 -120 580 -120 {lab=cb}
N 420 -200 420 -180 {lab=cb}
N 220 -150 220 -300 {lab=t}
N 620 -150 620 -300 {lab=t}
N 220 -300 420 -300 {lab=t}
N 420 -300 620 -300 {lab=t}
C {sky130_fd_pr/pfet_01v8.sym} 0 -230 0 0 {name=MQA W=0.5 L=10 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Ib to MA, small gate for a fast bias loop} -240 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -260 2 0 {name=l9 lab=VDD}
C {lab_pin.sym} 20 -230 2 0 {name=l10 lab=VDD}
C {lab_pin.sym} -20 -230 0 0 {name=l11 lab=loop_bias}
C {sky130_fd_pr/pfet_01v8.sym} 400 -230 0 0 {name=MQB W=0.5 L=10 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Ib to MC} 300 -260 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -260 2 0 {name=l12 lab=VDD}
C {lab_pin.sym} 420 -230 2 0 {name=l13 lab=VDD}
C {lab_pin.sym} 380 -230 0 0 {name=l14 lab=loop_bias}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=MSC W=16 L=1 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode, matches MXC} -220 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 160 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} -20 160 0 0 {name=l16 lab=VCN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=MS W=16 L=4 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {tail diode, lvt and w/l 4 for headroom at slow} 30 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 240 2 0 {name=l17 lab=VSS}
C {lab_pin.sym} 20 270 2 0 {name=l18 lab=VSS}
N 20 100 20 130 {lab=s}
N 20 190 20 210 {lab=ns}
N -20 240 -60 240 {lab=s}
N -60 240 -60 100 {lab=s}
N -60 100 20 100 {lab=s}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 160 0 0 {name=MXC W=16 L=1 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode, isolates the copy from x} 330 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 160 2 0 {name=l19 lab=VSS}
C {lab_pin.sym} 280 160 0 0 {name=l20 lab=VCN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 240 0 0 {name=MX W=16 L=4 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {tail copy} 330 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 240 2 0 {name=l21 lab=VSS}
C {lab_pin.sym} 320 270 2 0 {name=l22 lab=VSS}
N 320 60 320 130 {lab=X}
N 320 190 320 210 {lab=nx}
N 280 240 240 240 {lab=s}
N 240 240 240 100 {lab=s}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -360 0 0 {name=MTC1 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode, sets the copies' drain level} 230 -350 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -360 2 0 {name=l23 lab=VDD}
C {lab_pin.sym} 180 -360 0 0 {name=l24 lab=VCP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -460 0 0 {name=MT1 W=8 L=16 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {128 um2 unit, lvt for headroom} 230 -470 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -460 2 0 {name=l25 lab=VDD}
C {lab_pin.sym} 220 -490 2 0 {name=l26 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -360 0 0 {name=MTC2 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -360 2 0 {name=l27 lab=VDD}
C {lab_pin.sym} 380 -360 0 0 {name=l28 lab=VCP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -460 0 0 {name=MT2 W=8 L=16 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -460 2 0 {name=l29 lab=VDD}
C {lab_pin.sym} 420 -490 2 0 {name=l30 lab=VDD}
N 220 -330 220 -300 {lab=t}
N 420 -330 420 -300 {lab=t}
N 220 -430 220 -410 {lab=pt}
N 220 -410 220 -390 {lab=pt}
N 420 -430 420 -410 {lab=pt}
N 420 -410 420 -390 {lab=pt}
N 220 -410 420 -410 {lab=pt}
N 180 -460 160 -460 {lab=t}
N 160 -460 160 -520 {lab=t}
N 160 -460 160 -300 {lab=t}
C {lab_wire.sym} 160 -400 1 0 {name=l60 sig_type=std_logic lab=t}
N 160 -300 220 -300 {lab=t}
N 160 -520 360 -520 {lab=t}
N 360 -520 360 -460 {lab=t}
N 360 -460 380 -460 {lab=t}
N 360 -520 760 -520 {lab=t}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -460 0 0 {name=MH W=8 L=16 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {one unit of two, T/2} 830 -470 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -460 2 0 {name=l31 lab=VDD}
C {lab_pin.sym} 820 -490 2 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -360 0 0 {name=MHC W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matches MTC} 830 -350 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -360 2 0 {name=l33 lab=VDD}
C {lab_pin.sym} 780 -360 0 0 {name=l34 lab=VCP}
N 760 -520 760 -460 {lab=t}
N 760 -460 780 -460 {lab=t}
N 820 -430 820 -390 {lab=ph}
N 820 -330 820 -280 {lab=loop_bias}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MK1 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {IB copy, two in series for 40 um} 830 -130 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -200 2 0 {name=l35 lab=VSS}
C {lab_pin.sym} 780 -200 0 0 {name=l36 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 800 -120 0 0 {name=MK2 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -120 2 0 {name=l37 lab=VSS}
C {lab_pin.sym} 780 -120 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 820 -90 2 0 {name=l39 lab=VSS}
N 820 -280 820 -230 {lab=loop_bias}
N 820 -170 820 -150 {lab=mk_mid}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -360 0 0 {name=MP W=0.5 L=10 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {loop bias diode, small gate for a fast bias loop} 1030 -350 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -360 2 0 {name=l40 lab=VDD}
C {lab_pin.sym} 1020 -390 2 0 {name=l41 lab=VDD}
N 1020 -330 1020 -310 {lab=pm}
N 1020 -310 1020 -290 {lab=pm}
N 1020 -310 1160 -310 {lab=pm}
N 1160 -310 1160 -290 {lab=pm}
N 820 -280 960 -280 {lab=loop_bias}
N 960 -280 960 -200 {lab=loop_bias}
N 960 -200 1020 -200 {lab=loop_bias}
N 1020 -230 1020 -200 {lab=loop_bias}
N 1160 -230 1160 -200 {lab=loop_bias}
N 1020 -200 1160 -200 {lab=loop_bias}
N 980 -360 960 -360 {lab=loop_bias}
N 960 -360 960 -280 {lab=loop_bias}
C {lab_pin.sym} 1160 -200 2 0 {name=l42 lab=loop_bias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -460 0 0 {name=MO1 W=8 L=16 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {unit of the T diode} 1230 -470 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -460 2 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1220 -490 2 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -360 0 0 {name=MOC1 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matches MTC} 1230 -350 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -360 2 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1180 -360 0 0 {name=l46 lab=VCP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -460 0 0 {name=MO2 W=8 L=16 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -460 2 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1420 -490 2 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -360 0 0 {name=MOC2 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -360 2 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1380 -360 0 0 {name=l50 lab=VCP}
N 760 -520 1160 -520 {lab=t}
N 1160 -520 1160 -460 {lab=t}
N 1160 -460 1180 -460 {lab=t}
N 1160 -520 1360 -520 {lab=t}
N 1360 -520 1360 -460 {lab=t}
N 1360 -460 1380 -460 {lab=t}
N 1220 -430 1220 -410 {lab=po}
N 1220 -410 1220 -390 {lab=po}
N 1420 -430 1420 -410 {lab=po}
N 1420 -410 1420 -390 {lab=po}
N 1220 -410 1420 -410 {lab=po}
N 1220 -330 1220 -300 {lab=TOUT}
N 1420 -330 1420 -300 {lab=TOUT}
N 1220 -300 1420 -300 {lab=TOUT}
N 1420 -300 1500 -300 {lab=TOUT}
C {lab_pin.sym} 160 -60 0 0 {name=l61 lab=a}
C {lab_pin.sym} 560 -60 0 0 {name=l62 lab=b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -260 0 0 {name=MPCA W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -260 2 0 {name=l63 lab=VDD}
C {lab_pin.sym} 980 -260 0 0 {name=l64 lab=a}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -260 0 0 {name=MPCB W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 -260 2 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1120 -260 0 0 {name=l66 lab=b}
T {MPCA, MPCB: cascodes of the diode, lvt 8/1, gates on a and b,} 1230 -270 0 0 0.15 0.15 {}
T {hold MP's drain at the MQA and MQB drain level at every supply} 1230 -255 0 0 0.15 0.15 {}
