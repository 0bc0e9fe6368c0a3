* integ_overdrive_toy: SUM as an RC with a known time constant, OUT as ramps to both ends of the used swing
* and level 1 clamps with known currents, under the node and device names that the control lines of the
* integ_overdrive bench read

* SUM is pushed off its reset level from 90 to 130 us and falls back through tau, so it is within
* 1 mV again tau * ln(|deviation| / 1 mV) after 130 us; the bump is a late excursion in series
.param deviation=50m tau=1u bump=0 hold=130u
.param low_bottom=1 high_bottom=0.5 low_top=0.25 high_top=2 background=40 is_n=0.25p is_p=0.5p
.param out_low=0.1 out_high=1.7

Vdd vdd 0 1.8
Vone one 0 1
Vmid mid 0 0.8

Vdrive drive 0 pwl(0 0.9 90u 0.9 90.1u {0.9 + deviation} {hold} {0.9 + deviation} {hold + 1n} 0.9)
Rsum drive sum_rc 1k
Csum sum_rc 0 {tau / 1k}
Vbump sum sum_rc pwl(0 0 150u 0 150.1u {bump} 160u {bump} 160.1u 0)

* at 40 mV/us OUT passes 0.3 V at 25 us on the way down and 1.5 V at 65 us on the way up
Vout out 0 pwl(0 0.9 10u 0.9 30u {out_low} 40u {out_low} 40.1u 0.9 50u 0.9 70u {out_high} 80u {out_high} 80.1u 0.9)

* 100 pA per V^2 in saturation, no body effect and no channel-length modulation
.model toy_n nmos level=1 vto=0 kp=200p gamma=0 lambda=0 is={is_n}
.model toy_p pmos level=1 vto=0 kp=200p gamma=0 lambda=0 is={is_p}

* channel currents in pA, held from 1 us before to 1 us after each crossing and at the background
* level everywhere else
.subckt toy_gate g s params: bottom=0 top=0
Vgate g s pwl(0 {sqrt(background/100)} 24u {sqrt(background/100)} 24.1u {sqrt(bottom/100)}
+ 26u {sqrt(bottom/100)} 26.1u {sqrt(background/100)} 64u {sqrt(background/100)}
+ 64.1u {sqrt(top/100)} 66u {sqrt(top/100)} 66.1u {sqrt(background/100)})
.ends

* both clamps run with the drain junction 1 V reversed
.subckt toy_nfet d s b params: bottom=0 top=0
Xgate g s toy_gate bottom={bottom} top={top}
Msky130_fd_pr__nfet_01v8 d g s b toy_n w=1u l=1u
.ends

.subckt toy_pfet d s b params: bottom=0 top=0
Xgate s g toy_gate bottom={bottom} top={top}
Msky130_fd_pr__pfet_01v8 d g s b toy_p w=1u l=1u
.ends

.subckt toy_ota vdd one mid
Xmclamplow0 one 0 0 toy_nfet bottom={low_bottom} top={low_top}
Xmclamphigh0 mid vdd vdd toy_pfet bottom={high_bottom} top={high_top}
.ends

.subckt toy_integ vdd one mid
Xota vdd one mid toy_ota
.ends

Xinteg vdd one mid toy_integ

.save v(out) v(sum) v(vdd)
.save @m.xinteg.xota.xmclamplow0.msky130_fd_pr__nfet_01v8[id] @m.xinteg.xota.xmclamplow0.msky130_fd_pr__nfet_01v8[ibd]
.save @m.xinteg.xota.xmclamplow0.msky130_fd_pr__nfet_01v8[vbs] @m.xinteg.xota.xmclamplow0.msky130_fd_pr__nfet_01v8[vds]
.save @m.xinteg.xota.xmclamphigh0.msky130_fd_pr__pfet_01v8[id] @m.xinteg.xota.xmclamphigh0.msky130_fd_pr__pfet_01v8[ibd]
.save @m.xinteg.xota.xmclamphigh0.msky130_fd_pr__pfet_01v8[vbs] @m.xinteg.xota.xmclamphigh0.msky130_fd_pr__pfet_01v8[vds]
