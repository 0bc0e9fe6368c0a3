* core_alone nested dc sweep of both inputs, linearity of wacmul_core with no other block of the IP

.param vin_level=0.53

Vdd vdd 0 {vdd}

* IB from a 200 nA source with the output impedance of a mirror
Iib vdd ib dc 200n
Rib ib vdd 1G
Cib ib 0 0.2p

* input sources, 1 GOhm and 0.2 pF returned to the input level
Vin_level vin_ret 0 {vin_level}
Iin1 vin_ret in1 dc 0
Rin1 in1 vin_ret 1G
Cin1 in1 vin_ret 0.2p
Iin2 vin_ret in2 dc 0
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

.save i(Vmeas)

.control
dc Iin1 -100n 100n 25n Iin2 -100n 100n 25n
let iout = i(Vmeas)
if length(iout) ne 81
  echo "core_alone: sweep stopped after $&length(iout) of 81 points"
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
let k_norm = k * 400e-9
let offset_na = iout[40] * 1e9
echo "linearity_pct = $&linearity_pct"
echo "k_norm = $&k_norm"
echo "offset_na = $&offset_na"
.endc

.end
