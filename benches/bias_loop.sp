* bias_loop return ratio of each squarer's bias feedback (T -> T/2 -> Ib), and the product's bandwidth with those loops opened

* The return ratio comes from the impedance at the loop's bias node, loop_bias, with the loop
* closed (Zcl) and with the loop killed (Zk): Zcl = Zk / (1 + RR), so RR = Zk / Zcl - 1
* (Blackman's relation with the loop's reference in the T/2 copy MH; shorting loop_bias kills the
* loop, so its short-circuit return ratio is zero). The loop is killed for AC alone by 1 F from the
* T diode node t to VDD, which leaves the operating point as it is. The squarer's signal pole ps is
* the product's -3 dB frequency with every loop_bias node held at AC ground, the bias loops opened.

.include spice/wacmul_integ.spice

.param vin_level=0.53

Vdd vdd 0 {vdd}

Xbias vdd 0 ib_core ib_ota ib_dac vref wacmul_bias
Cvref_wire vref 0 20f

* input sources as in core_ac: 1 GOhm and 0.2 pF returned to the input level, zero input for the
* return ratio
Vin_level vin_ret 0 {vin_level}
Iin1 vin_ret in1 dc 0 ac 0
Rin1 in1 vin_ret 1G
Cin1 in1 vin_ret 0.2p
Iin2 vin_ret in2 dc 0
Rin2 in2 vin_ret 1G
Cin2 in2 vin_ret 0.2p

Vzero zero_src 0 0
Xzero_buf zero_src 0 0 vdd vdd zero sky130_fd_sc_hd__buf_2

Xdut vdd 0 in1 in2 zero ib_core out wacmul_core

* integrator in reset as the next stage, trim DAC at code 32 (as in core_ac)
Vmeas out sum dc 0
Csum_wire sum 0 20f
Vrst rst_src 0 {vdd}
Xrst_buf rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
Xinteg vdd 0 vref sum integ_out rst rst integ_hold ib_ota wacmul_integ
Cinteg_out integ_out 0 15f
Vb5 d5 0 {vdd}
Xbuf5 d5 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
Xbuf_low 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
Xdac vdd 0 b5 low low low low low low ib_dac sum wacmul_dac

* probes: an AC current into each loop_bias node, a kill capacitor on each T node, and a
* capacitor that holds each loop_bias node at AC ground for the open-loop bandwidth; all start off
Iinj1 0 xdut.xsq1.loop_bias dc 0 ac 0
Iinj2 0 xdut.xsq2.loop_bias dc 0 ac 0
Iinj3 0 xdut.xsq3.loop_bias dc 0 ac 0
Ckill1 xdut.xsq1.t vdd 1e-18
Ckill2 xdut.xsq2.t vdd 1e-18
Ckill3 xdut.xsq3.t vdd 1e-18
Copen1 xdut.xsq1.loop_bias vdd 1e-18
Copen2 xdut.xsq2.loop_bias vdd 1e-18
Copen3 xdut.xsq3.loop_bias vdd 1e-18
* unit buffers that bring each loop_bias voltage out to the top level, where the control lines read it
Eprobe1 lb1 0 xdut.xsq1.loop_bias 0 1
Eprobe2 lb2 0 xdut.xsq2.loop_bias 0 1
Eprobe3 lb3 0 xdut.xsq3.loop_bias 0 1

.save i(Vmeas) v(lb1) v(lb2) v(lb3)

.control
set units = degrees
let kill = 1
let off = 1e-18

* return ratio of each squarer at zero input; each ac run opens a plot of its own, so the
* closed-loop impedance is read back from its plot by name
* (the names Iinj, Ckill, Copen, Iin1, Iin2, Vmeas and lb1 to lb3 are this section's inputs)
foreach k 1 2 3
  alter Iinj$k acmag = 1
  ac dec 20 100 20meg
  set p_closed = $curplot
  let zcl = v(lb{$k})
  alter Ckill$k = $&kill
  ac dec 20 100 20meg
  alter Ckill$k = $&off
  alter Iinj$k acmag = 0
  let zcl = {$p_closed}.zcl
  let zk = v(lb{$k})
  let rr = zk / zcl - 1
  let rr_mag = mag(rr)
  let rr_low = rr_mag[0]
  let rr_corner = rr_low / sqrt(2)
  meas ac rr_f3db when rr_mag=rr_corner fall=1
  let rr_pole_khz = rr_f3db / 1000
  let rr_phase = ph(rr)
  let rr_ph0 = rr_phase[0]
  echo "rr_low_sq$k = $&rr_low"
  echo "rr_phase_low_sq$k = $&rr_ph0"
  echo "rr_pole_khz_sq$k = $&rr_pole_khz"
  set rr_pole_sq$k = "$&rr_pole_khz"
end

* product bandwidth with the bias loops closed and opened, AC on IN1 with 100 nA on IN2
alter Iin1 acmag = 1
alter Iin2 dc = 100n
ac dec 40 1k 20meg
let g_db = db(i(Vmeas))
let g_corner = g_db[0] - 3
meas ac f_closed when g_db=g_corner fall=1
let bw_closed_khz = f_closed / 1000
echo "bw_closed_khz = $&bw_closed_khz"
alter Copen1 = $&kill
alter Copen2 = $&kill
alter Copen3 = $&kill
ac dec 40 1k 20meg
let g_db = db(i(Vmeas))
let g_corner = g_db[0] - 3
meas ac f_open when g_db=g_corner fall=1
let ps_khz = f_open / 1000
* lowest of the three, min(a, b) = (a + b - |a - b|) / 2, so a loop that gave no figure leaves none
let rr_pole_12 = ($rr_pole_sq1 + $rr_pole_sq2 - abs($rr_pole_sq1 - $rr_pole_sq2)) / 2
let rr_pole_min_khz = (rr_pole_12 + $rr_pole_sq3 - abs(rr_pole_12 - $rr_pole_sq3)) / 2
let pole_ratio = rr_pole_min_khz / ps_khz
echo "ps_khz = $&ps_khz"
echo "rr_pole_min_khz = $&rr_pole_min_khz"
echo "pole_ratio = $&pole_ratio"
.endc

.end
