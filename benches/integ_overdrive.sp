* integ_overdrive integrator recovery from a 40 us overdrive, and clamp leakage at the ends of the used swing

.include spice/wacmul_integ.spice

.param vin_level=0.53
.param edge=0.2u

Vdd vdd 0 {vdd}

Xbias vdd 0 ib_core ib_ota ib_dac vref wacmul_bias
Cvref_wire vref 0 20f

* input sources, 1 GOhm and 0.2 pF returned to the input level
* 10 to 40 us both at +120 nA, 50 to 80 us IN1 at -120 nA, 90 to 130 us both at 150 nA, reset between
Vin_level vin_ret 0 {vin_level}
Iin1 vin_ret in1 pwl(0 0 10u 0 {10u + edge} 120n 40u 120n {40u + edge} 0
+ 50u 0 {50u + edge} -120n 80u -120n {80u + edge} 0
+ 90u 0 {90u + edge} 150n 130u 150n {130u + edge} 0)
Rin1 in1 vin_ret 1G
Cin1 in1 vin_ret 0.2p
Iin2 vin_ret in2 pwl(0 0 10u 0 {10u + edge} 120n 40u 120n {40u + edge} 0
+ 50u 0 {50u + edge} 120n 80u 120n {80u + edge} 0
+ 90u 0 {90u + edge} 150n 130u 150n {130u + edge} 0)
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

* integrator, reset through a kit buffer
Vrst rst_src 0 pwl(0 {vdd} 10u {vdd} 10.005u 0 40u 0 40.005u {vdd} 50u {vdd} 50.005u 0
+ 80u 0 80.005u {vdd} 90u {vdd} 90.005u 0)
Xrst_buf rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
Xinteg vdd 0 vref sum out rst rst hold ib_ota wacmul_integ
Csum_wire sum 0 20f
Cout_wire out 0 15f

* comparator as the next stage, clock idle
Xclk_buf 0 0 0 vdd vdd clk_idle sky130_fd_sc_hd__buf_2
Xmatch 0 out read wacmul_integ_match
Xcomp vdd 0 read hold clk_idle comp wacmul_comp

.save v(out) v(sum) v(vdd)
.save @m.xinteg.xota.xmclamplow0.msky130_fd_pr__nfet_01v8[id] @m.xinteg.xota.xmclamplow0.msky130_fd_pr__nfet_01v8[ibd]
.save @m.xinteg.xota.xmclamplow0.msky130_fd_pr__nfet_01v8[vbs] @m.xinteg.xota.xmclamplow0.msky130_fd_pr__nfet_01v8[vds]
.save @m.xinteg.xota.xmclamphigh0.msky130_fd_pr__pfet_01v8[id] @m.xinteg.xota.xmclamphigh0.msky130_fd_pr__pfet_01v8[ibd]
.save @m.xinteg.xota.xmclamphigh0.msky130_fd_pr__pfet_01v8[vbs] @m.xinteg.xota.xmclamphigh0.msky130_fd_pr__pfet_01v8[vds]

.control
tran 10n 200u 0 100n

* recovery, counted from the start of the falling input edge
* SUM still outside 1 mV at the end of the run, or not read at all, gives no figure
meas tran reset_level avg v(sum) from=89u to=90u
let deviation = abs(v(sum) - reset_level)
let t_back = 130e-6
let deviation_end = 1
meas tran deviation_max max deviation from=130u to=200u
meas tran deviation_end find deviation at=200u
if deviation_end > 1m
  echo "error: SUM not read, or not back within 1 mV of its reset level by 200 us"
else
  if deviation_max > 1m
    meas tran t_back when deviation=1m cross=last from=130u to=200u
  end
  let recovery_us = (t_back - 130e-6) * 1e6
  echo "recovery_us = $&recovery_us"
end

* clamp current into sum where OUT crosses the ends of the used swing
* the four low units and the four high units are identical, so one of each is read and scaled;
* ngspice puts 1 pS of gmin across each junction, which is taken off the drain junction current
meas tran supply avg v(vdd) from=0 to=1u
let top = supply - 0.3
meas tran t_bottom when v(out)=0.3 fall=1 from=10u to=40u
meas tran t_top when v(out)=$&top rise=1 from=50u to=80u

let low_channel = @m.xinteg.xota.xmclamplow0.msky130_fd_pr__nfet_01v8[id]
let high_channel = @m.xinteg.xota.xmclamphigh0.msky130_fd_pr__pfet_01v8[id]
let low_junction = @m.xinteg.xota.xmclamplow0.msky130_fd_pr__nfet_01v8[ibd] - 1e-12 * (@m.xinteg.xota.xmclamplow0.msky130_fd_pr__nfet_01v8[vbs] - @m.xinteg.xota.xmclamplow0.msky130_fd_pr__nfet_01v8[vds])
let high_junction = @m.xinteg.xota.xmclamphigh0.msky130_fd_pr__pfet_01v8[ibd] - 1e-12 * (@m.xinteg.xota.xmclamphigh0.msky130_fd_pr__pfet_01v8[vbs] - @m.xinteg.xota.xmclamphigh0.msky130_fd_pr__pfet_01v8[vds])
let low_device = abs(low_channel) + abs(low_junction)
let high_device = abs(high_channel) + abs(high_junction)

meas tran low_bottom find low_device at=$&t_bottom
meas tran high_bottom find high_device at=$&t_bottom
meas tran low_top find low_device at=$&t_top
meas tran high_top find high_device at=$&t_top
let clamp_bottom_pa = (4 * low_bottom + 4 * high_bottom) * 1e12
let clamp_top_pa = (4 * low_top + 4 * high_top) * 1e12
let clamp_leak_pa = max(clamp_bottom_pa, clamp_top_pa)
echo "clamp_bottom_pa = $&clamp_bottom_pa"
echo "clamp_top_pa = $&clamp_top_pa"
echo "clamp_leak_pa = $&clamp_leak_pa"
.endc

.end
