* core_dc nested dc sweep of both inputs, linearity and gain of wacmul_core

.param vin_level=0.53

Vdd vdd 0 {vdd}

* bias, unused outputs into diode loads
Xbias vdd 0 ib_core ib_ota ib_dac vref wacmul_bias
Xload_ota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Cvref_wire vref 0 20f

* input sources, 1 GOhm and 0.2 pF returned to the input level
Vin_level vin_ret 0 {vin_level}
Iin1 vin_ret in1 dc 0
Rin1 in1 vin_ret 1G
Cin1 in1 vin_ret 0.2p
Iin2 vin_ret in2 dc 0
Rin2 in2 vin_ret 1G
Cin2 in2 vin_ret 0.2p

* zero held low through a kit buffer
Vzero zero_src 0 0
Xzero_buf zero_src 0 0 vdd vdd zero sky130_fd_sc_hd__buf_2

Xdut vdd 0 in1 in2 zero ib_core out wacmul_core

* next stage, summing node held at mid-supply by a bench source in place of the integrator
Vmeas out sum dc 0
Vsum sum 0 {vdd/2}
Csum_wire sum 0 20f

* trim DAC at code 32
Vb5 d5 0 {vdd}
Xbuf5 d5 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
Xbuf_low 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
Xdac vdd 0 b5 low low low low low low ib_dac sum wacmul_dac

.save i(Vmeas) v(in1) v(in2)

.control
set wr_singlescale
dc Iin1 -100n 100n 25n Iin2 -100n 100n 25n
wrdata core_dc.dat i(Vmeas)
let iout = i(Vmeas)
if length(iout) ne 81
  echo "core_dc: sweep stopped after $&length(iout) of 81 points"
  quit 1
end

* inner sweep is Iin1
let index = vector(81)
let a = -100e-9 + 25e-9 * (index - 9 * floor(index / 9))
let b = -100e-9 + 25e-9 * floor(index / 9)
let x = a * b
let y = iout - iout[40]
let k = mean(x * y) / mean(x * x)

let linearity_pct = vecmax(abs(y - k * x)) / 25e-9 * 100

* feedthrough, the part of the output linear in one input alone, at full scale
* a, b and a*b are orthogonal on the symmetric grid, so each fit stands alone
let f1 = mean(a * y) / mean(a * a)
let f2 = mean(b * y) / mean(b * b)
let feedthrough1_pct = abs(f1) * 100e-9 / 25e-9 * 100
let feedthrough2_pct = abs(f2) * 100e-9 / 25e-9 * 100
let k_norm = k * 400e-9

* part of the output even in IN2 at zero IN1, as the DC it leaves under a 100 nA sine on IN2
* (mean of sin^2 is 1/2, so half of the even part at 100 nA)
let pilot_even_na = (y[4] + y[76]) / 4 * 1e9
let offset_na = iout[40] * 1e9
let vin_v = v(in1)[40]
let swing1 = vecmax(abs(v(in1) - v(in1)[40]))
let swing2 = vecmax(abs(v(in2) - v(in2)[40]))
let vin_swing_mv = 500 * (swing1 + swing2 + abs(swing1 - swing2))
echo "linearity_pct = $&linearity_pct"
echo "k_norm = $&k_norm"
echo "offset_na = $&offset_na"
echo "feedthrough1_pct = $&feedthrough1_pct"
echo "feedthrough2_pct = $&feedthrough2_pct"
echo "pilot_even_na = $&pilot_even_na"
echo "vin_v = $&vin_v"
echo "vin_swing_mv = $&vin_swing_mv"
.endc

.end
