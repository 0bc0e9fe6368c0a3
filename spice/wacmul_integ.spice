* wacmul integrator, OTA with 1 pF feedback capacitor and reset switch

* 2.0 fF/um2 on (W + 0.15 um)(L + 0.15 um) at typical gives 1.000 pF
.param integ_cap_w = 22.21
.param integ_cap_l = 22.21

* 0.5 pF for the hold and its twin on the read side
.param hold_cap_w = 15.66
.param hold_cap_l = 15.66

.subckt wacmul_integ VDD VSS VREF SUM OUT RST SAMPLE HOLD IB
Xota VDD VSS VREF SUM OUT IB wacmul_ota
Xfeedback VDD VSS SUM OUT RST wacmul_integ_feedback
Xsample VDD VSS OUT SAMPLE HOLD wacmul_integ_sample
.ends

* kept apart from the OTA so that a loop probe can sit on the OTA output
.subckt wacmul_integ_feedback VDD VSS SUM OUT RST

Xcap OUT SUM sky130_fd_pr__cap_mim_m3_1 W={integ_cap_w} L={integ_cap_l} MF=1

* reset switch, closed while RST is high
* lvt devices, because standard ones are nearly off with the channel at VREF at slow.
* Each side is two halves in series whose middle is tied to the rail that turns the inner half hard off
* while open. A single lvt pair leaks up to a few nA into SUM with OUT within 0.2 V of a rail, since
* its gate is then at its source.

* n side, W=2 L=0.15 halves, a few kOhm in series at slow
Xswitch_n_out OUT RST n_middle VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Xswitch_n_sum n_middle RST SUM VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
* minimum tie, which only has to carry the outer half's leakage
Xtie_n n_middle RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* p side, W=4 halves at the kit minimum L=0.35, similar resistance near the top of the range
Xswitch_p_out OUT rst_b p_middle VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Xswitch_p_sum p_middle rst_b SUM VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
* minimum tie
Xtie_p p_middle rst_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* rst_b, minimum inverter for the p side and its tie
Xinvn rst_b RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xinvp rst_b RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0

.ends

* reset-level sample for the comparator, closed while SAMPLE is high
.subckt wacmul_integ_sample VDD VSS OUT SAMPLE HOLD

* 80 kOhm and 0.5 pF, the same R-C as on READ, so that both comparator inputs lag OUT by under 0.1 us
* with the switch and the chopping ripple reads alike at the sample and at the strobe.
* 1 pF behind 150 kOhm, and 2 MOhm on READ, lagged by 0.15 and 2 us.
Xres OUT track VSS sky130_fd_pr__res_high_po_0p35 L=71.4 mult=1

* standard threshold for low leakage over the 48 us hold
* W=2 is about 60 kOhm with the channel at VREF at slow.
* W=4 with a W=2 dummy left 2.4 mV of injection on HOLD at fast.
Xsw track SAMPLE HOLD VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* half-size dummy takes back the channel charge that the switch leaves on HOLD
Xdummy HOLD sample_b HOLD VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* 0.5 pF, so 1 fC of injection is 2 mV (0.04 nA), and kickback moves it as much as the other input
Xhold HOLD VSS sky130_fd_pr__cap_mim_m3_1 W={hold_cap_w} L={hold_cap_l} MF=1

* sample_b, minimum inverter for the dummy gate
Xinvn sample_b SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xinvp sample_b SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0

.ends

* twin of the hold R-C ahead of the comparator's other input, so that kickback meets equal impedances
.subckt wacmul_integ_match VSS OUT READ

* 80 kOhm, as on HOLD
Xres OUT READ VSS sky130_fd_pr__res_high_po_0p35 L=71.4 mult=1

* 0.5 pF, as on HOLD
Xcap READ VSS sky130_fd_pr__cap_mim_m3_1 W={hold_cap_w} L={hold_cap_l} MF=1

.ends
