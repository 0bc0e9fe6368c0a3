* integ_rail_leak_toy: OUT as a ramp between the rails and level 1 devices with known currents, under the
* node and device names that the control lines of the integ_rail_leak bench read

* channel currents in pA, each held for most of the window in which the bench reads it, with spikes
* just outside both ends of each window
.param low_top=1 high_top=0.5 switch_n_top=2 switch_p_top=3
.param low_bottom=0.5 high_bottom=2 switch_n_bottom=1 switch_p_bottom=0.25
.param spike=40 is_n=0.25p is_p=0.5p
.param out_high=1.7 out_low=0.1 out_end=1.7

Vdd vdd 0 1.8
Vvref vref 0 0.9
Vone one 0 1
Vmid mid 0 0.8

* at 25 mV/us OUT passes VREF at 102 us on the way down and at 212 us on the way up
Vout out 0 pwl(0 0.9 10u 0.9 12u {out_high} 70u {out_high} 134u {out_low} 180u {out_low} 244u {out_end})

* 100 pA per V^2 in saturation, no body effect and no channel-length modulation
.model toy_n nmos level=1 vto=0 kp=200p gamma=0 lambda=0 is={is_n}
.model toy_p pmos level=1 vto=0 kp=200p gamma=0 lambda=0 is={is_p}

.subckt toy_gate g s params: top=0 bottom=0
Vgate g s pwl(0 0 51u 0 51.1u {sqrt(spike/100)} 53.9u {sqrt(spike/100)} 54u 0
+ 55u 0 55.1u {sqrt(top/100)} 100u {sqrt(top/100)} 100.1u 0
+ 104u 0 104.1u {sqrt(spike/100)} 110u {sqrt(spike/100)} 110.1u 0
+ 161u 0 161.1u {sqrt(spike/100)} 163.9u {sqrt(spike/100)} 164u 0
+ 165u 0 165.1u {sqrt(bottom/100)} 210u {sqrt(bottom/100)} 210.1u 0
+ 214u 0 214.1u {sqrt(spike/100)} 220u {sqrt(spike/100)} 220.1u 0)
.ends

* the clamps run with the drain junction 1 V reversed; the switches run backwards with the drain at
* the bulk and the source 1 V reversed, so their [id] is the channel alone and negative
.subckt toy_nfet d s b params: top=0 bottom=0
Xgate g s toy_gate top={top} bottom={bottom}
Msky130_fd_pr__nfet_01v8 d g s b toy_n w=1u l=1u
.ends

.subckt toy_pfet d s b params: top=0 bottom=0
Xgate s g toy_gate top={top} bottom={bottom}
Msky130_fd_pr__pfet_01v8 d g s b toy_p w=1u l=1u
.ends

.subckt toy_nfet_lvt d s b params: top=0 bottom=0
Xgate g d toy_gate top={top} bottom={bottom}
Msky130_fd_pr__nfet_01v8_lvt d g s b toy_n w=1u l=1u
.ends

.subckt toy_pfet_lvt d s b params: top=0 bottom=0
Xgate d g toy_gate top={top} bottom={bottom}
Msky130_fd_pr__pfet_01v8_lvt d g s b toy_p w=1u l=1u
.ends

.subckt toy_ota vdd one mid
Xmclamplow0 one 0 0 toy_nfet top={low_top} bottom={low_bottom}
Xmclamphigh0 mid vdd vdd toy_pfet top={high_top} bottom={high_bottom}
.ends

.subckt toy_feedback vdd one mid
Xswitch_n_sum 0 one 0 toy_nfet_lvt top={switch_n_top} bottom={switch_n_bottom}
Xswitch_p_sum vdd mid vdd toy_pfet_lvt top={switch_p_top} bottom={switch_p_bottom}
.ends

.subckt toy_integ vdd one mid
Xota vdd one mid toy_ota
Xfeedback vdd one mid toy_feedback
.ends

Xinteg vdd one mid toy_integ

.save v(out) v(vref) v(vdd)
.save @m.xinteg.xota.xmclamplow0.msky130_fd_pr__nfet_01v8[id] @m.xinteg.xota.xmclamplow0.msky130_fd_pr__nfet_01v8[ibd]
.save @m.xinteg.xota.xmclamplow0.msky130_fd_pr__nfet_01v8[vbs] @m.xinteg.xota.xmclamplow0.msky130_fd_pr__nfet_01v8[vds]
.save @m.xinteg.xota.xmclamphigh0.msky130_fd_pr__pfet_01v8[id] @m.xinteg.xota.xmclamphigh0.msky130_fd_pr__pfet_01v8[ibd]
.save @m.xinteg.xota.xmclamphigh0.msky130_fd_pr__pfet_01v8[vbs] @m.xinteg.xota.xmclamphigh0.msky130_fd_pr__pfet_01v8[vds]
.save @m.xinteg.xfeedback.xswitch_n_sum.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xinteg.xfeedback.xswitch_n_sum.msky130_fd_pr__nfet_01v8_lvt[ibs]
.save @m.xinteg.xfeedback.xswitch_n_sum.msky130_fd_pr__nfet_01v8_lvt[vbs]
.save @m.xinteg.xfeedback.xswitch_p_sum.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xinteg.xfeedback.xswitch_p_sum.msky130_fd_pr__pfet_01v8_lvt[ibs]
.save @m.xinteg.xfeedback.xswitch_p_sum.msky130_fd_pr__pfet_01v8_lvt[vbs]
