* ideal stand-ins for the cells of the model_dc bench: a polynomial core with one pole and a linear dac
.subckt sky130_fd_pr__nfet_01v8 d g s b W=1 L=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
R1 d s 1meg
.ends

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
E1 X VGND A VGND 1
.ends

.subckt wacmul_bias VDD VSS IB_CORE IB_OTA IB_DAC VREF
R1 IB_CORE VSS 1meg
R2 IB_DAC VSS 1meg
R3 VREF VSS 1meg
.ends

* out = offset + f1 x1 + f2 x2 + product x1 x2 + e1 x1^2 + o2 x1 x2^2 + q x1^2 x2^2, in nA, x = I / 100 nA
.subckt wacmul_core VDD VSS IN1 IN2 ZERO IB OUT
Vsense1 IN1 level1 0
Vlevel1 level1 VSS 0.53
Vsense2 IN2 level2 0
Vlevel2 level2 VSS 0.53
Bstatic VSS pole I = 1e-9 * (toy_offset + toy_f1 * i(Vsense1) / 100n + toy_f2 * i(Vsense2) / 100n
+ + toy_product * i(Vsense1) * i(Vsense2) / 1e-14 + toy_e1 * i(Vsense1) ^ 2 / 1e-14
+ + toy_o2 * i(Vsense1) * i(Vsense2) ^ 2 / 1e-21 + toy_q * i(Vsense1) ^ 2 * i(Vsense2) ^ 2 / 1e-28)
* the pole node is held at volts per nA, well above the solver's voltage tolerance
Rpole pole VSS 1e9
Cpole pole VSS {1 / (6.283185307 * toy_pole * 1e9)}
Gout VSS OUT pole VSS 1e-9
.ends

* (code - 32) lsb + zero error, half adds half_lsb lsb
.subckt wacmul_dac VDD VSS B5 B4 B3 B2 B1 B0 HALF IB OUT
Bcode VSS OUT I = 1e-9 * (toy_lsb * ((v(B5) > 0.9 ? 32 : 0) + (v(B4) > 0.9 ? 16 : 0) + (v(B3) > 0.9 ? 8 : 0)
+ + (v(B2) > 0.9 ? 4 : 0) + (v(B1) > 0.9 ? 2 : 0) + (v(B0) > 0.9 ? 1 : 0) - 32 + (v(HALF) > 0.9 ? toy_half : 0))
+ + toy_dac_zero)
.ends

* integrator held in reset: an ideal follower and resistive switches
.subckt wacmul_ota VDD VSS INP INN OUT IB
E1 OUT VSS INP VSS 1
.ends

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b W=1 L=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
R1 d s 1meg
.ends

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b W=1 L=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
R1 d s 1meg
.ends

.subckt sky130_fd_pr__pfet_01v8 d g s b W=1 L=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
R1 d s 1meg
.ends

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
C1 c0 c1 1p
.ends

.subckt sky130_fd_pr__res_high_po_0p35 p n b L=1 mult=1
R1 p n 100k
.ends
