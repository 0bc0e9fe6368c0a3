* offset_core: the core's offset at zero input, IB from the real bias, SUM held by the integrator in reset

.include spice/wacmul_integ.spice

.param vin_level=0.53

Vdd vdd 0 {vdd}

Xbias vdd 0 ib_core ib_ota ib_dac vref wacmul_bias
Cvref_wire vref 0 20f

* inputs at zero current, 1 GOhm and 0.2 pF returned to the input level
Vin_level vin_ret 0 {vin_level}
Rin1 in1 vin_ret 1G
Cin1 in1 vin_ret 0.2p
Rin2 in2 vin_ret 1G
Cin2 in2 vin_ret 0.2p

* zero held low through a kit buffer
Vzero zero_src 0 0
Xzero_buf zero_src 0 0 vdd vdd zero sky130_fd_sc_hd__buf_2

Xdut vdd 0 in1 in2 zero ib_core out wacmul_core

* integrator held in reset, so SUM is its virtual ground at VREF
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

.control
op
let offset_na = i(Vmeas) * 1e9
let vsum_v = v(sum)
let vin_v = v(in1)
echo "offset_na = $&offset_na"
echo "vsum_v = $&vsum_v"
echo "vin_v = $&vin_v"
.endc

.end
