* wacmul integrator, OTA with 1 pF feedback capacitor and reset switch

* 2.0 fF/um2 on (W + 0.15 um)(L + 0.15 um) at typical gives 1.000 pF
.param integ_cap_w = 22.21
.param integ_cap_l = 22.21

.subckt wacmul_integ VDD VSS VREF SUM OUT RST SAMPLE HOLD IB
Xota VDD VSS VREF SUM OUT IB wacmul_ota
Xfeedback VDD VSS SUM OUT RST wacmul_integ_feedback
Xsample VDD VSS OUT SAMPLE HOLD wacmul_integ_sample
.ends

* kept apart from the OTA so that a loop probe can sit on the OTA output
.subckt wacmul_integ_feedback VDD VSS SUM OUT RST

Xcap OUT SUM sky130_fd_pr__cap_mim_m3_1 W={integ_cap_w} L={integ_cap_l} MF=1

* reset switch, closed while RST is high
* lvt devices, because standard ones are nearly off with the channel at VREF at slow
* W=1 L=0.15 nfet, a few kOhm at slow and well under 1 fC of charge injection
Xswn OUT RST SUM VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
* W=2 at the kit minimum L=0.35, similar resistance near the top of the range
Xswp OUT rst_b SUM VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* rst_b, minimum inverter for two switch gates
Xinvn rst_b RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xinvp rst_b RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0

.ends

* reset-level sample for the comparator, closed while SAMPLE is high
.subckt wacmul_integ_sample VDD VSS OUT SAMPLE HOLD

* 150 kOhm keeps the hold capacitor off the OTA output while sampling
* 100 kOhm let the hold current pull OUT 0.2 V past VREF on the way back from the rail at typical,
* and 200 kOhm left the hold trailing OUT at slow
Xres OUT track VSS sky130_fd_pr__res_high_po_0p35 L=142 mult=1

* standard threshold for low leakage over the 47.5 us hold
* W=2 is about 60 kOhm with the channel at VREF at slow, well inside the 3.5 us sample
Xsw track SAMPLE HOLD VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* half-size dummy takes back the channel charge that the switch leaves on HOLD
Xdummy HOLD sample_b HOLD VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* 1 pF, so 1 fC of injection is 1 mV and kickback moves it as much as the other input
Xhold HOLD VSS sky130_fd_pr__cap_mim_m3_1 W={integ_cap_w} L={integ_cap_l} MF=1

* sample_b, minimum inverter for the dummy gate
Xinvn sample_b SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xinvp sample_b SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0

.ends

* twin of the hold capacitor ahead of the comparator's other input, so that kickback meets equal impedances
.subckt wacmul_integ_match VSS OUT READ

* ten 200 kOhm units, 2 MOhm in all
* a 1 pF load that followed OUT through 100 kOhm added 1.8 us to the settling from the rail at slow,
* and the 2 us time constant is still short against the 51 us from reset to strobe
Xres1 OUT chain1 VSS sky130_fd_pr__res_high_po_0p35 L=190 mult=1
Xres2 chain1 chain2 VSS sky130_fd_pr__res_high_po_0p35 L=190 mult=1
Xres3 chain2 chain3 VSS sky130_fd_pr__res_high_po_0p35 L=190 mult=1
Xres4 chain3 chain4 VSS sky130_fd_pr__res_high_po_0p35 L=190 mult=1
Xres5 chain4 chain5 VSS sky130_fd_pr__res_high_po_0p35 L=190 mult=1
Xres6 chain5 chain6 VSS sky130_fd_pr__res_high_po_0p35 L=190 mult=1
Xres7 chain6 chain7 VSS sky130_fd_pr__res_high_po_0p35 L=190 mult=1
Xres8 chain7 chain8 VSS sky130_fd_pr__res_high_po_0p35 L=190 mult=1
Xres9 chain8 chain9 VSS sky130_fd_pr__res_high_po_0p35 L=190 mult=1
Xres10 chain9 READ VSS sky130_fd_pr__res_high_po_0p35 L=190 mult=1

* 1 pF, as on HOLD
Xcap READ VSS sky130_fd_pr__cap_mim_m3_1 W={integ_cap_w} L={integ_cap_l} MF=1

.ends
