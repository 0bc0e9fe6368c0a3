* sign switches and opposite-sign copies of the chopped core, appended to the drawn core's netlist

* S high takes the folded copy (+Iin) into each squarer input, S low the drawn copy (-Iin)
.subckt wacmul_chop_input VDD VSS VIN IB BIASP VCN NOWN NSQ3 S OWN SQ3

* sign complement, minimum inverter
XMSP s_b S VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSN s_b S VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0

* copy of bias plus signal, the same devices as the drawn copies
XMNFC fold VCN fold_s VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0
XMNF fold_s VIN VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0

* pmos fold with two outputs, 32 um2 each, near 1 MHz at 200 nA with three gates on the node
XMPF fold fold VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XMPFO pown fold VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XMPF3 psq3 fold VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* cancellers, IB copies as the core's own 2/20 stacks
XMKO1 pown IB ko VSS sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMKO2 ko IB VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMK31 psq3 IB k3 VSS sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMK32 k3 IB VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* steering into the own squarer
XMWN1 NOWN s_b OWN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
XMWN2 NOWN S dummy_own VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
XMWP1 pown S OWN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
XMWP2 pown s_b dummy_own VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0

* steering into squarer 3
XMWN3 NSQ3 s_b SQ3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
XMWN4 NSQ3 S dummy_sq3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
XMWP3 psq3 S SQ3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
XMWP4 psq3 s_b dummy_sq3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0

* dummies at the squarer input level: 200 nA into a copy of the squarer's source diode
XMDP1 dummy_own BIASP VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMDP2 dummy_own BIASP VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMDC1 dummy_own VCN do VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0
XMD1 do dummy_own VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0
XMDP3 dummy_sq3 BIASP VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMDP4 dummy_sq3 BIASP VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMDC3 dummy_sq3 VCN d3 VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0
XMD3 d3 dummy_sq3 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0
.ends

* SO low: squarer 3 with IB (TB) into OUT and squarers 1 and 2 (TA) into the fold, SO high the reverse
.subckt wacmul_chop_output VDD VSS TA TB FOLD OUT SO

XMSP so_b SO VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSN so_b SO VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0

* transmission gates, because OUT and the fold sit near 0.8 to 1 V
XMAFN TA so_b FOLD VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
XMAFP TA SO FOLD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
XMAON TA SO OUT VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
XMAOP TA so_b OUT VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
XMBON TB so_b OUT VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
XMBOP TB SO OUT VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
XMBFN TB SO FOLD VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
XMBFP TB so_b FOLD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
.ends
