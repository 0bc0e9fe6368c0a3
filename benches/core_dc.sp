* core_dc grid of both inputs, linearity and gain of wacmul_core

.include spice/wacmul_integ.spice

.param vin_level=0.53

Vdd vdd 0 {vdd}

Xbias vdd 0 ib_core ib_ota ib_dac vref wacmul_bias
Cvref_wire vref 0 20f

* input sources, 1 GOhm and 0.2 pF returned to the input level
* The 9 x 9 grid is a staircase in transient, IN1 up and down in turn while IN2 steps, so every step
* is 25 nA. A dc sweep needs gmin stepping at every point here and takes six times as long.
* Each step source gives 1 V for 1 nA.
.param hold=16u edge=0.1u
.csparam hold={hold}
.csparam edge={edge}
Vin_level vin_ret 0 {vin_level}
Vstep1 step1 0 pwl(0 -100 {1*hold-edge} -100 {1*hold} -75 {2*hold-edge} -75 {2*hold} -50
+ {3*hold-edge} -50 {3*hold} -25 {4*hold-edge} -25 {4*hold} 0 {5*hold-edge} 0 {5*hold} 25
+ {6*hold-edge} 25 {6*hold} 50 {7*hold-edge} 50 {7*hold} 75 {8*hold-edge} 75 {8*hold} 100
+ {9*hold-edge} 100 {9*hold} 100 {10*hold-edge} 100 {10*hold} 75 {11*hold-edge} 75 {11*hold} 50
+ {12*hold-edge} 50 {12*hold} 25 {13*hold-edge} 25 {13*hold} 0 {14*hold-edge} 0 {14*hold} -25
+ {15*hold-edge} -25 {15*hold} -50 {16*hold-edge} -50 {16*hold} -75 {17*hold-edge} -75
+ {17*hold} -100 {18*hold-edge} -100 {18*hold} -100) r=0
Gin1 vin_ret in1 step1 0 1n
Rin1 in1 vin_ret 1G
Cin1 in1 vin_ret 0.2p
Vstep2 step2 0 pwl(0 -100 {9*hold-edge} -100 {9*hold} -75 {18*hold-edge} -75 {18*hold} -50
+ {27*hold-edge} -50 {27*hold} -25 {36*hold-edge} -25 {36*hold} 0 {45*hold-edge} 0 {45*hold} 25
+ {54*hold-edge} 25 {54*hold} 50 {63*hold-edge} 50 {63*hold} 75 {72*hold-edge} 75 {72*hold} 100
+ {81*hold-edge} 100)
Gin2 vin_ret in2 step2 0 1n
Rin2 in2 vin_ret 1G
Cin2 in2 vin_ret 0.2p

* zero held low through a kit buffer
Vzero zero_src 0 0
Xzero_buf zero_src 0 0 vdd vdd zero sky130_fd_sc_hd__buf_2

Xdut vdd 0 in1 in2 zero ib_core out wacmul_core

* next stage: integrator held in reset, so SUM is its virtual ground at VREF
Vmeas out sum dc 0
Csum_wire sum 0 20f
Vrst rst_src 0 {vdd}
Xrst_buf rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
Xinteg vdd 0 vref sum integ_out rst rst integ_hold ib_ota wacmul_integ
Cinteg_out integ_out 0 15f

* trim DAC at code 32
Vb5 d5 0 {vdd}
Xbuf5 d5 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
Xbuf_low 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
Xdac vdd 0 b5 low low low low low low ib_dac sum wacmul_dac

.save i(Vmeas) v(in1) v(in2)

.control
* results live in the const plot, which the transient's plot can reach
setplot const
let iout = vector(81)
let early = vector(81)
let level1 = vector(81)
let level2 = vector(81)

let stop = 81 * hold
tran 20n $&stop 0 1u
if time[length(time) - 1] < stop - edge
  echo "core_dc: transient stopped before the last grid point"
  quit 1
end
let valid = 0
let current = i(Vmeas)
let valid = length(current)
if valid < 2
  echo "core_dc: no output current"
  quit 1
end

* grid point index = column + 9 * row, sampled at the end of its step and a quarter step earlier
let index = 0
while index < 81
  let column = index - 9 * floor(index / 9)
  let row = floor(index / 9)
  let odd = row - 2 * floor(row / 2)
  let slot = row * 9 + column + odd * (8 - 2 * column)
  let when = (slot + 1) * hold - 2 * edge
  let before = when - hold / 4
  meas tran sample find i(Vmeas) at=$&when
  meas tran sample_before find i(Vmeas) at=$&before
  meas tran sample1 find v(in1) at=$&when
  meas tran sample2 find v(in2) at=$&when
  let iout[index] = sample
  let early[index] = sample_before
  let level1[index] = sample1
  let level2[index] = sample2
  let index = index + 1
end
let settle_pa = vecmax(abs(iout - early)) * 1e12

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
let vin_v = level1[40]
let swing1 = vecmax(abs(level1 - level1[40]))
let swing2 = vecmax(abs(level2 - level2[40]))
let vin_swing_mv = 500 * (swing1 + swing2 + abs(swing1 - swing2))
echo "linearity_pct = $&linearity_pct"
echo "k_norm = $&k_norm"
echo "offset_na = $&offset_na"
echo "feedthrough1_pct = $&feedthrough1_pct"
echo "feedthrough2_pct = $&feedthrough2_pct"
echo "pilot_even_na = $&pilot_even_na"
echo "vin_v = $&vin_v"
echo "vin_swing_mv = $&vin_swing_mv"
echo "settle_pa = $&settle_pa"

* grid for the datasheet plot, in the order of the old nested sweep
set wr_singlescale
setplot new
let point = vector(81)
let grid_out = const.iout
setscale point
wrdata core_dc.dat grid_out
.endc

.end
