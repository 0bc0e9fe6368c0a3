* core_alone grid of both inputs, linearity of wacmul_core with no other block of the IP

.param vin_level=0.53

Vdd vdd 0 {vdd}

* IB from a 200 nA source with the output impedance of a mirror
Iib vdd ib dc 200n
Rib ib vdd 1G
Cib ib 0 0.2p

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

* zero held low through the resistance of a driver
Vzero zero_src 0 0
Rzero zero_src zero 10k

Xdut vdd 0 in1 in2 zero ib out wacmul_core

* summing node held at mid-supply in place of the integrator
Vmeas out sum dc 0
Vsum sum 0 {vdd/2}
Csum_wire sum 0 20f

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
  echo "core_alone: transient stopped before the last grid point"
  quit 1
end
let valid = 0
let current = i(Vmeas)
let valid = length(current)
if valid < 2
  echo "core_alone: no output current"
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
let k_norm = k * 400e-9
let offset_na = iout[40] * 1e9
echo "linearity_pct = $&linearity_pct"
echo "k_norm = $&k_norm"
echo "offset_na = $&offset_na"
echo "settle_pa = $&settle_pa"
.endc

.end
