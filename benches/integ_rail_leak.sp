* integ_rail_leak integrator leakage into SUM over the whole swing after an overdrive at each rail

.include spice/wacmul_integ.spice

.param vin_level=0.53
.param edge=0.2u

Vdd vdd 0 {vdd}

Xbias vdd 0 ib_core ib_ota ib_dac vref wacmul_bias
Cvref_wire vref 0 20f

* input sources, 1 GOhm and 0.2 pF returned to the input level
* one reset, then 40 us to the top rail, 20 us at 4 nA away from it as a residual after DONE,
* 25 nA down through the swing, 40 us to the bottom rail, 20 us at 4 nA away from it and 25 nA back up.
* The residual outweighs the offset of the untrimmed core and DAC (up to 1.6 nA), which would otherwise
* hold OUT against a rail and be read as clamp current.
Vin_level vin_ret 0 {vin_level}
Iin1 vin_ret in1 pwl(0 0 10u 0 {10u + edge} -150n 50u -150n {50u + edge} 40n
+ 70u 40n {70u + edge} 100n 120u 100n {120u + edge} 150n 160u 150n {160u + edge} -40n
+ 180u -40n {180u + edge} -100n)
Rin1 in1 vin_ret 1G
Cin1 in1 vin_ret 0.2p
Iin2 vin_ret in2 pwl(0 0 10u 0 {10u + edge} 150n 50u 150n {50u + edge} 40n
+ 70u 40n {70u + edge} 100n 120u 100n {120u + edge} 150n 160u 150n {160u + edge} 40n
+ 180u 40n {180u + edge} 100n)
Rin2 in2 vin_ret 1G
Cin2 in2 vin_ret 0.2p
Cin1_wire in1 0 10f
Cin2_wire in2 0 10f

* zero held low through a kit buffer
Vzero zero_src 0 0
Xzero_buf zero_src 0 0 vdd vdd zero sky130_fd_sc_hd__buf_2

Xcore vdd 0 in1 in2 zero ib_core sum wacmul_core

* trim DAC at code 32
Xbuf5 vdd 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
Xbuf_low 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
Xdac vdd 0 b5 low low low low low low ib_dac sum wacmul_dac

* integrator, reset through a kit buffer and then left open, as after DONE
Vrst rst_src 0 pwl(0 {vdd} 10u {vdd} 10.005u 0)
Xrst_buf rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
Xinteg vdd 0 vref sum out rst rst hold ib_ota wacmul_integ
Csum_wire sum 0 20f
Cout_wire out 0 15f

* comparator as the next stage, clock idle
Xclk_buf 0 0 0 vdd vdd clk_idle sky130_fd_sc_hd__buf_2
Xmatch 0 out read wacmul_integ_match
Xcomp vdd 0 read hold clk_idle comp wacmul_comp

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

.control
* the leakage moves with OUT only, which ramps at 25 mV/us, so 0.1 us steps are enough
tran 10n 230u 0 100n

* clamp and open reset switch into SUM, channel and the junctions on SUM
* the four low and four high clamp units are identical, so one of each is read and scaled;
* ngspice puts 1 pS of gmin across each junction, which is taken off the junction current
let low_channel = @m.xinteg.xota.xmclamplow0.msky130_fd_pr__nfet_01v8[id]
let high_channel = @m.xinteg.xota.xmclamphigh0.msky130_fd_pr__pfet_01v8[id]
let low_junction = @m.xinteg.xota.xmclamplow0.msky130_fd_pr__nfet_01v8[ibd] - 1e-12 * (@m.xinteg.xota.xmclamplow0.msky130_fd_pr__nfet_01v8[vbs] - @m.xinteg.xota.xmclamplow0.msky130_fd_pr__nfet_01v8[vds])
let high_junction = @m.xinteg.xota.xmclamphigh0.msky130_fd_pr__pfet_01v8[ibd] - 1e-12 * (@m.xinteg.xota.xmclamphigh0.msky130_fd_pr__pfet_01v8[vbs] - @m.xinteg.xota.xmclamphigh0.msky130_fd_pr__pfet_01v8[vds])
let clamp = 4 * (abs(low_channel) + abs(low_junction)) + 4 * (abs(high_channel) + abs(high_junction))

let switch_n = @m.xinteg.xfeedback.xswitch_n_sum.msky130_fd_pr__nfet_01v8_lvt[id]
let switch_p = @m.xinteg.xfeedback.xswitch_p_sum.msky130_fd_pr__pfet_01v8_lvt[id]
let switch_n_junction = @m.xinteg.xfeedback.xswitch_n_sum.msky130_fd_pr__nfet_01v8_lvt[ibs] - 1e-12 * @m.xinteg.xfeedback.xswitch_n_sum.msky130_fd_pr__nfet_01v8_lvt[vbs]
let switch_p_junction = @m.xinteg.xfeedback.xswitch_p_sum.msky130_fd_pr__pfet_01v8_lvt[ibs] - 1e-12 * @m.xinteg.xfeedback.xswitch_p_sum.msky130_fd_pr__pfet_01v8_lvt[vbs]
let switch = abs(switch_n) + abs(switch_n_junction) + abs(switch_p) + abs(switch_p_junction)
let leak = clamp + switch
let swing = v(out) - v(vref)

* from 5 us after each overdrive, the recovery time, until OUT passes VREF
meas tran supply avg v(vdd) from=0 to=1u
let top = supply - 0.3
meas tran out_top avg v(out) from=49u to=50u
meas tran out_bottom avg v(out) from=159u to=160u
let t_down = 0
let t_up = 0
meas tran t_down when swing=0 fall=1 from=75u to=120u
meas tran t_up when swing=0 rise=1 from=185u to=230u
if t_down > 75u & t_up > 185u & out_top > top & out_bottom < 0.3
  meas tran sweep_top max leak from=55u to=$&t_down
  meas tran sweep_bottom max leak from=165u to=$&t_up
  meas tran clamp_top max clamp from=55u to=$&t_down
  meas tran clamp_bottom max clamp from=165u to=$&t_up
  meas tran switch_top max switch from=55u to=$&t_down
  meas tran switch_bottom max switch from=165u to=$&t_up
  let sweep_top_pa = sweep_top * 1e12
  let sweep_bottom_pa = sweep_bottom * 1e12
  let clamp_pa = max(clamp_top, clamp_bottom) * 1e12
  let switch_pa = max(switch_top, switch_bottom) * 1e12
  let leak_pa = max(sweep_top_pa, sweep_bottom_pa)
  echo "out_top_v = $&out_top"
  echo "out_bottom_v = $&out_bottom"
  echo "sweep_top_pa = $&sweep_top_pa"
  echo "sweep_bottom_pa = $&sweep_bottom_pa"
  echo "clamp_pa = $&clamp_pa"
  echo "switch_pa = $&switch_pa"
  echo "leak_pa = $&leak_pa"
else
  echo "error: OUT not at a rail after an overdrive, or not back through VREF"
end
.endc

.end
