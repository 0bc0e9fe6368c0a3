v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input cell: input diode, two-output copy with bias cancellers, zeroing switches and dummy} -300 -200 0 0 0.5 0.5 {}
T {zeroing} -100 -80 0 0 0.35 0.35 {}
T {input bias} -320 -80 0 0 0.35 0.35 {}
T {input diode} -120 420 0 0 0.35 0.35 {}
T {copy to own squarer} 340 420 0 0 0.35 0.35 {}
T {copy to squarer 3} 560 420 0 0 0.35 0.35 {}
T {dummy, holds the pin at VIN while zeroing} 940 420 0 0 0.35 0.35 {}
C {iopin.sym} -420 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -420 -130 0 0 {name=p2 lab=VSS}
C {ipin.sym} -420 -100 0 0 {name=p3 lab=ZERO}
C {ipin.sym} -420 -70 0 0 {name=p4 lab=ZERO_B}
C {ipin.sym} -420 -40 0 0 {name=p5 lab=BIASP}
C {ipin.sym} -420 -10 0 0 {name=p6 lab=VCN}
C {ipin.sym} -420 20 0 0 {name=p10 lab=VCP}
C {ipin.sym} -200 0 0 0 {name=p7 lab=IN}
C {iopin.sym} 540 170 0 0 {name=p8 lab=OWN}
C {iopin.sym} 740 170 0 0 {name=p9 lab=SQ3}
N -200 0 20 0 {lab=IN}
N 20 0 1020 0 {lab=IN}
N 20 0 20 30 {lab=IN}
N 1020 0 1020 30 {lab=IN}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MSW W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pass in operation, few kOhm on} 30 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 60 2 0 {name=l1 lab=VSS}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=ZERO_B}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=MSZ W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pass while zeroing, matches MSW} 1030 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 60 2 0 {name=l3 lab=VSS}
C {lab_pin.sym} 980 60 0 0 {name=l4 lab=ZERO}
C {sky130_fd_pr/pfet_01v8.sym} -280 60 0 0 {name=MPI1 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {200 nA input bias, standard vt for matching} -440 100 0 0 0.15 0.15 {}
C {lab_pin.sym} -260 30 2 0 {name=l5 lab=VDD}
C {lab_pin.sym} -260 60 2 0 {name=l6 lab=VDD}
C {lab_pin.sym} -300 60 0 0 {name=l7 lab=BIASP}
C {sky130_fd_pr/pfet_01v8.sym} -160 60 0 0 {name=MPI2 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 30 2 0 {name=l8 lab=VDD}
C {lab_pin.sym} -140 60 2 0 {name=l9 lab=VDD}
C {lab_pin.sym} -180 60 0 0 {name=l10 lab=BIASP}
N -260 150 -140 150 {lab=vin}
N -140 150 -60 150 {lab=vin}
N -60 150 20 150 {lab=vin}
N 20 90 20 150 {lab=vin}
N 20 150 20 180 {lab=vin}
N 20 180 20 210 {lab=vin}
C {lab_pin.sym} 20 180 2 0 {name=l11 lab=vin}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=MNIC W=16 L=1 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode, sets the drain level of the copies} 30 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 240 2 0 {name=l12 lab=VSS}
C {lab_pin.sym} -20 240 0 0 {name=l13 lab=VCN}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNI W=6 L=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {standard vt, copies within 1.5 %, swing 39.3 mV at slow, 42.5 mV worst under mismatch} 30 330 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 320 2 0 {name=l14 lab=VSS}
C {lab_pin.sym} 20 350 2 0 {name=l15 lab=VSS}
N 20 270 20 290 {lab=ni}
N -20 320 -60 320 {lab=vin}
N -60 150 -60 320 {lab=vin}
N -60 320 -60 400 {lab=vin}
N -60 400 360 400 {lab=vin}
N 360 400 560 400 {lab=vin}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 240 0 0 {name=MNOC W=16 L=1 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode, isolates the copy from x} 430 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 240 2 0 {name=l16 lab=VSS}
C {lab_pin.sym} 380 240 0 0 {name=l17 lab=VCN}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MNO W=6 L=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of MNI} 430 330 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 320 2 0 {name=l18 lab=VSS}
C {lab_pin.sym} 420 350 2 0 {name=l19 lab=VSS}
N 420 270 420 290 {lab=no}
N 380 320 360 320 {lab=vin}
N 360 320 360 400 {lab=vin}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 240 0 0 {name=MN3C W=16 L=1 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode, isolates the copy from x3} 630 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 240 2 0 {name=l20 lab=VSS}
C {lab_pin.sym} 580 240 0 0 {name=l21 lab=VCN}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=MN3 W=6 L=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of MNI, matched path} 630 330 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 320 2 0 {name=l22 lab=VSS}
C {lab_pin.sym} 620 350 2 0 {name=l23 lab=VSS}
N 620 270 620 290 {lab=n3}
N 580 320 560 320 {lab=vin}
N 560 320 560 400 {lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 400 60 0 0 {name=MRO1 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cancels the input bias, matches MPI} 330 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 30 2 0 {name=l24 lab=VDD}
C {lab_pin.sym} 420 60 2 0 {name=l25 lab=VDD}
C {lab_pin.sym} 380 60 0 0 {name=l26 lab=BIASP}
C {sky130_fd_pr/pfet_01v8.sym} 500 60 0 0 {name=MRO2 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 2 0 {name=l27 lab=VDD}
C {lab_pin.sym} 520 60 2 0 {name=l28 lab=VDD}
C {lab_pin.sym} 480 60 0 0 {name=l29 lab=BIASP}
N 420 150 420 170 {lab=OWN}
N 520 150 520 170 {lab=OWN}
N 420 170 520 170 {lab=OWN}
N 420 170 420 210 {lab=OWN}
N 520 170 540 170 {lab=OWN}
C {sky130_fd_pr/pfet_01v8.sym} 600 60 0 0 {name=MR31 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cancels the input bias at x3} 600 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 30 2 0 {name=l30 lab=VDD}
C {lab_pin.sym} 620 60 2 0 {name=l31 lab=VDD}
C {lab_pin.sym} 580 60 0 0 {name=l32 lab=BIASP}
C {sky130_fd_pr/pfet_01v8.sym} 700 60 0 0 {name=MR32 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 2 0 {name=l33 lab=VDD}
C {lab_pin.sym} 720 60 2 0 {name=l34 lab=VDD}
C {lab_pin.sym} 680 60 0 0 {name=l35 lab=BIASP}
N 620 150 620 170 {lab=SQ3}
N 720 150 720 170 {lab=SQ3}
N 620 170 720 170 {lab=SQ3}
N 620 170 620 210 {lab=SQ3}
N 720 170 740 170 {lab=SQ3}
N 1020 90 1020 150 {lab=dummy}
C {sky130_fd_pr/pfet_01v8.sym} 1100 60 0 0 {name=MPD1 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same bias as the input} 1130 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 30 2 0 {name=l36 lab=VDD}
C {lab_pin.sym} 1120 60 2 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1080 60 0 0 {name=l38 lab=BIASP}
C {sky130_fd_pr/pfet_01v8.sym} 1200 60 0 0 {name=MPD2 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 2 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1220 60 2 0 {name=l40 lab=VDD}
C {lab_pin.sym} 1180 60 0 0 {name=l41 lab=BIASP}
N 1020 150 1120 150 {lab=dummy}
N 1120 150 1220 150 {lab=dummy}
N 1020 150 1020 210 {lab=dummy}
C {lab_pin.sym} 1220 150 2 0 {name=l42 lab=dummy}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 240 0 0 {name=MNDC W=16 L=1 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matches MNIC} 1030 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 240 2 0 {name=l43 lab=VSS}
C {lab_pin.sym} 980 240 0 0 {name=l44 lab=VCN}
C {sky130_fd_pr/nfet_01v8.sym} 1000 320 0 0 {name=MND W=6 L=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of MNI so the pin level holds} 1030 330 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 320 2 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1020 350 2 0 {name=l46 lab=VSS}
N 1020 270 1020 290 {lab=nd}
N 980 320 960 320 {lab=dummy}
N 960 320 960 150 {lab=dummy}
N 960 150 1020 150 {lab=dummy}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -280 120 0 0 {name=MPIC1 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -260 120 2 0 {name=l70 lab=VDD}
C {lab_pin.sym} -300 120 0 0 {name=l71 lab=VCP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -160 120 0 0 {name=MPIC2 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -140 120 2 0 {name=l72 lab=VDD}
C {lab_pin.sym} -180 120 0 0 {name=l73 lab=VCP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 120 0 0 {name=MROC1 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 120 2 0 {name=l74 lab=VDD}
C {lab_pin.sym} 380 120 0 0 {name=l75 lab=VCP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 120 0 0 {name=MROC2 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 120 2 0 {name=l76 lab=VDD}
C {lab_pin.sym} 480 120 0 0 {name=l77 lab=VCP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 120 0 0 {name=MR3C1 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 120 2 0 {name=l78 lab=VDD}
C {lab_pin.sym} 580 120 0 0 {name=l79 lab=VCP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 120 0 0 {name=MR3C2 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 120 2 0 {name=l80 lab=VDD}
C {lab_pin.sym} 680 120 0 0 {name=l81 lab=VCP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 120 0 0 {name=MPDC1 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 120 2 0 {name=l82 lab=VDD}
C {lab_pin.sym} 1080 120 0 0 {name=l83 lab=VCP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 120 0 0 {name=MPDC2 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 120 2 0 {name=l84 lab=VDD}
C {lab_pin.sym} 1180 120 0 0 {name=l85 lab=VCP}
T {cascodes, lvt 8/1 on VCP as MREFC: the input bias and its cancellers} 330 -110 0 0 0.15 0.15 {}
T {all at one drain level, 0.25 to 0.32 V below VDD, whatever vin, x and x3 do} 330 -95 0 0 0.15 0.15 {}
