* ota_loop integrator loop gain, slew and recovery from saturation

.include spice/wacmul_integ.spice

Vdd vdd 0 {vdd}
Vdd_ota vdd_ota 0 {vdd}

* bias and reference, unused currents into diode loads
Xbias vdd 0 ib_core ib_ota ib_dac vref wacmul_bias
Xload_core ib_core ib_core 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Xload_dac ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Cvref_wire vref 0 20f

* loop copy with its own bias, probe between the OTA output and everything it drives
.param reset_closed=0
.param sample_closed=0
Vdd_loop vdd_loop 0 {vdd}
Vrst_loop rst_loop 0 {vdd*reset_closed}
Vsample_loop sample_loop 0 {vdd*sample_closed}
Xbias_loop vdd_loop 0 ib_core_loop ib_loop ib_dac_loop vref_loop wacmul_bias
Xload_core_loop ib_core_loop ib_core_loop 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Xload_dac_loop ib_dac_loop ib_dac_loop 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Cvref_wire_loop vref_loop 0 20f
Xota_loop vdd_loop 0 vref_loop sum_loop ota_loop ib_loop wacmul_ota
Vprobe out_loop ota_loop dc 0 ac 1
Iprobe 0 ota_loop dc 0 ac 0
Xfeedback_loop vdd_loop 0 sum_loop out_loop rst_loop wacmul_integ_feedback
Xsample_loop vdd_loop 0 out_loop sample_loop hold_loop wacmul_integ_sample
Xmatch_loop 0 out_loop read_loop wacmul_integ_match
Xcomp_loop vdd_loop 0 read_loop hold_loop clk_idle comp_loop wacmul_comp
Ccore_loop sum_loop 0 0.3p
Cdac_loop sum_loop 0 50f
Csum_wire_loop sum_loop 0 20f
Cout_wire_loop out_loop 0 15f
* holds the operating point with the switch open, pole at 16 Hz
Rdc_loop out_loop sum_loop 10G

* transient copy
Xinteg vdd_ota 0 vref sum out rst sample hold ib_ota wacmul_integ
Xmatch 0 out read wacmul_integ_match
Xcomp vdd 0 read hold clk_idle comp wacmul_comp
Ccore sum 0 0.3p
Cdac sum 0 50f
Csum_wire sum 0 20f
Cout_wire out 0 15f
* core current of an early bit, kept on through each reset as in calibration
Icore 0 sum pwl(0 40n 38u 40n 38.01u -40n)

* reset twice from a saturated output, 6 us each
Vrst_src rst_src 0 pwl(0 {vdd} 5u {vdd} 5.005u 0 32u 0 32.005u {vdd} 38u {vdd} 38.005u 0
+ 65u 0 65.005u {vdd})
Xrst_buf rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

* sample closed with each reset and opened half a cycle after it
Vsample_src sample_src 0 pwl(0 {vdd} 5.5u {vdd} 5.505u 0 32u 0 32.005u {vdd} 38.5u {vdd} 38.505u 0
+ 65u 0 65.005u {vdd})
Xsample_buf sample_src 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
Xclk_buf 0 0 0 vdd vdd clk_idle sky130_fd_sc_hd__buf_2

.save v(out) v(vref) v(hold) v(vdd) i(vdd_ota) v(ota_loop) v(out_loop) i(vprobe)

.control
set num_threads=1

* integrate, reset, reset with the sample closed, integrate with the sample closed
op
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 10 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
alterparam reset_closed=1
reset
op
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 10 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
alterparam sample_closed=1
reset
op
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 10 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
alterparam reset_closed=0
reset
op
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 10 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g

* tian probe: t = (tv*ti - 1)/(tv + ti + 2)
let tv_int = -ac1.v(ota_loop)/ac1.v(out_loop)
let ti_int = (1 + ac2.i(vprobe))/(-ac2.i(vprobe))
let tv_rst = -ac3.v(ota_loop)/ac3.v(out_loop)
let ti_rst = (1 + ac4.i(vprobe))/(-ac4.i(vprobe))
let tv_rst_sample = -ac5.v(ota_loop)/ac5.v(out_loop)
let ti_rst_sample = (1 + ac6.i(vprobe))/(-ac6.i(vprobe))
let tv_int_sample = -ac7.v(ota_loop)/ac7.v(out_loop)
let ti_int_sample = (1 + ac8.i(vprobe))/(-ac8.i(vprobe))
let loop_int = (tv_int*ti_int - 1)/(tv_int + ti_int + 2)
let loop_rst = (tv_rst*ti_rst - 1)/(tv_rst + ti_rst + 2)
let loop_rst_sample = (tv_rst_sample*ti_rst_sample - 1)/(tv_rst_sample + ti_rst_sample + 2)
let loop_int_sample = (tv_int_sample*ti_int_sample - 1)/(tv_int_sample + ti_int_sample + 2)
let gain_int = db(loop_int)
let gain_rst = db(loop_rst)
let gain_rst_sample = db(loop_rst_sample)
let gain_int_sample = db(loop_int_sample)
let phase_int = 180/pi*cph(loop_int)
let phase_rst = 180/pi*cph(loop_rst)
let phase_rst_sample = 180/pi*cph(loop_rst_sample)
let phase_int_sample = 180/pi*cph(loop_int_sample)
set wr_singlescale
wrdata ota_loop.dat gain_int phase_int gain_rst_sample phase_rst_sample
meas ac fc_int when gain_int=0
meas ac ph_int find phase_int when gain_int=0
meas ac fc_rst when gain_rst=0
meas ac ph_rst find phase_rst when gain_rst=0
meas ac fc_rst_sample when gain_rst_sample=0
meas ac ph_rst_sample find phase_rst_sample when gain_rst_sample=0
meas ac fc_int_sample when gain_int_sample=0
meas ac ph_int_sample find phase_int_sample when gain_int_sample=0
let pm_int = 180 + ph_int
let pm_rst = 180 + ph_rst
let pm_rst_sample = 180 + ph_rst_sample
let pm_int_sample = 180 + ph_int_sample
echo "pm_int_deg = $&pm_int"
echo "pm_rst_deg = $&pm_rst"
echo "pm_rst_sample_deg = $&pm_rst_sample"
echo "pm_int_sample_deg = $&pm_int_sample"
let pm = pm_int
if pm_rst < pm
  let pm = pm_rst
end
if pm_rst_sample < pm
  let pm = pm_rst_sample
end
if pm_int_sample < pm
  let pm = pm_int_sample
end
echo "pm_deg = $&pm"
let gbw = fc_rst/1e6
echo "gbw_mhz = $&gbw"

tran 5n 71u
let dev = v(out) - v(vref)
let dev_abs = abs(dev)

* slew between 400 mV and 150 mV from vref, last pass in each reset
meas tran rise_start when dev=-0.4 rise=last from=32u to=38u
meas tran rise_end when dev=-0.15 rise=last from=32u to=38u
meas tran fall_start when dev=0.4 fall=last from=65u to=71u
meas tran fall_end when dev=0.15 fall=last from=65u to=71u
let slew_rise = 0.25/(rise_end - rise_start)/1e6
let slew_fall = 0.25/(fall_end - fall_start)/1e6
if slew_rise < slew_fall
  echo "slew_v_us = $&slew_rise"
else
  echo "slew_v_us = $&slew_fall"
end

* settling from the rail to within 1 mV of the level at the end of each reset, counted from the reset edge
meas tran rail_low find v(out) at=31.99u
meas tran rail_high find v(out) at=64.99u
meas tran final_low find v(out) at=37.99u
meas tran final_high find v(out) at=70.99u
meas tran before_low find v(out) at=36.99u
meas tran before_high find v(out) at=69.99u
let drift = max(abs(final_low - before_low), abs(final_high - before_high))
meas tran supply find v(vdd) at=64.99u
let headroom = max(rail_low, supply - rail_high)
if drift < 0.1m & headroom < 0.3
  let dev_low = abs(v(out) - final_low)
  let dev_high = abs(v(out) - final_high)
  meas tran settle_low when dev_low=1m fall=last from=32u to=38u
  meas tran settle_high when dev_high=1m fall=last from=65u to=71u
  let settle = max(settle_low - 32u, settle_high - 65u)*1e6
  echo "settle_us = $&settle"
else
  echo "error: output not saturated before a reset, or still moving at the end of it"
end

meas tran idd avg i(vdd_ota) from=70u to=70.9u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
.endc

.end
