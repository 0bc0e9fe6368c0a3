* supply_step: change of the net current into SUM after a 10% supply step with a 1 us edge

.include spice/wacmul_integ.spice

.param vin_level=0.53
* 10% from the corner's supply, kept inside the specification's 1.62 to 1.98 V
.param vdown={max(0.9*vdd, 1.62)}
.param vup={min(1.1*vdd, 1.98)}
.param hold=40u edge=1u
.csparam hold={hold}

* corner supply, down, back, up; each level held 40 us
Vdd vdd 0 pwl(0 {vdd} {hold} {vdd} {hold+edge} {vdown} {2*hold} {vdown} {2*hold+edge} {vdd}
+ {3*hold} {vdd} {3*hold+edge} {vup} {4*hold} {vup})

Xbias vdd 0 ib_core ib_ota ib_dac vref wacmul_bias
Cvref_wire vref 0 20f

* inputs at zero current through 100 MOhm to the input level
Vin_level vin_ret 0 {vin_level}
Rin1 in1 vin_ret 100Meg
Cin1 in1 vin_ret 0.2p
Rin2 in2 vin_ret 100Meg
Cin2 in2 vin_ret 0.2p

* zero low, as in operation, through a kit buffer
Vzero zero_src 0 0
Xzero_buf zero_src 0 0 vdd vdd zero sky130_fd_sc_hd__buf_2

Xdut vdd 0 in1 in2 zero ib_core out wacmul_core
Vcore out sum 0

* trim DAC at code 32 with HALF high, the bits following the supply through kit buffers
Xbuf_high vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
Xbuf_low 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
Xdac vdd 0 high low low low low low high ib_dac dac_out wacmul_dac
Vdac dac_out sum 0

* net current into SUM, read where SUM meets the integrator held in reset
Vnet sum sum_i 0
Csum_wire sum 0 20f
Xrst_buf vdd 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
Xinteg vdd 0 vref sum_i integ_out rst rst integ_hold ib_ota wacmul_integ
Cinteg_out integ_out 0 15f

.save i(Vnet) i(Vcore) i(Vdac) v(sum) v(vdd)

.control
let stop = 4 * hold
tran 20n $&stop 0 0.5u
* each level read over the last 5 us of its hold
let t1 = hold - 5u
let t2 = 2 * hold - 5u
let t3 = 3 * hold - 5u
let t4 = 4 * hold - 5u
let e1 = hold
let e2 = 2 * hold
let e3 = 3 * hold
let e4 = 4 * hold
meas tran base1 avg i(Vnet) from=$&t1 to=$&e1
meas tran down avg i(Vnet) from=$&t2 to=$&e2
meas tran base2 avg i(Vnet) from=$&t3 to=$&e3
meas tran up avg i(Vnet) from=$&t4 to=$&e4
meas tran core1 avg i(Vcore) from=$&t1 to=$&e1
meas tran core2 avg i(Vcore) from=$&t2 to=$&e2
meas tran core4 avg i(Vcore) from=$&t4 to=$&e4
meas tran dac1 avg i(Vdac) from=$&t1 to=$&e1
meas tran dac2 avg i(Vdac) from=$&t2 to=$&e2
meas tran dac4 avg i(Vdac) from=$&t4 to=$&e4
meas tran sum1 avg v(sum) from=$&t1 to=$&e1
meas tran sum2 avg v(sum) from=$&t2 to=$&e2
meas tran sum4 avg v(sum) from=$&t4 to=$&e4
meas tran vdd2 avg v(vdd) from=$&t2 to=$&e2
meas tran vdd4 avg v(vdd) from=$&t4 to=$&e4
* settling: the last 5 us against the 5 us before them, each stepped level
let t2b = t2 - 5u
let t4b = t4 - 5u
meas tran down_early avg i(Vnet) from=$&t2b to=$&t2
meas tran up_early avg i(Vnet) from=$&t4b to=$&t4
let offset_na = base1 * 1e9
let down_change_na = (down - base1) * 1e9
let up_change_na = (up - base2) * 1e9
let change_na = max(abs(down_change_na), abs(up_change_na))
let core_down_na = (core2 - core1) * 1e9
let core_up_na = (core4 - core1) * 1e9
let dac_down_na = (dac2 - dac1) * 1e9
let dac_up_na = (dac4 - dac1) * 1e9
let sum_down_mv = (sum2 - sum1) * 1e3
let sum_up_mv = (sum4 - sum1) * 1e3
let settle_pa = max(abs(down - down_early), abs(up - up_early)) * 1e12
echo "offset_na = $&offset_na"
echo "change_na = $&change_na"
echo "down_change_na = $&down_change_na"
echo "up_change_na = $&up_change_na"
echo "core_down_na = $&core_down_na"
echo "core_up_na = $&core_up_na"
echo "dac_down_na = $&dac_down_na"
echo "dac_up_na = $&dac_up_na"
echo "sum_down_mv = $&sum_down_mv"
echo "sum_up_mv = $&sum_up_mv"
echo "vdd_down_v = $&vdd2"
echo "vdd_up_v = $&vdd4"
echo "settle_pa = $&settle_pa"
.endc

.end
