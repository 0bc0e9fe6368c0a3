* core_ac small-signal bandwidth of the wacmul_core product, AC on IN1 with 100 nA on IN2

.include spice/wacmul_integ.spice

.param vin_level=0.53

Vdd vdd 0 {vdd}

Xbias vdd 0 ib_core ib_ota ib_dac vref wacmul_bias
Cvref_wire vref 0 20f

* input sources, 1 GOhm and 0.2 pF returned to the input level
Vin_level vin_ret 0 {vin_level}
Iin1 vin_ret in1 dc 0 ac 1
Rin1 in1 vin_ret 1G
Cin1 in1 vin_ret 0.2p
Iin2 vin_ret in2 dc 100n
Rin2 in2 vin_ret 1G
Cin2 in2 vin_ret 0.2p

Vzero zero_src 0 0
Xzero_buf zero_src 0 0 vdd vdd zero sky130_fd_sc_hd__buf_2

Xdut vdd 0 in1 in2 zero ib_core out wacmul_core

* next stage: integrator in reset, so SUM is a virtual ground at VREF with a finite
* bandwidth of its own, trim DAC at code 32 and the SUM wiring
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

.save i(Vmeas)

.control
ac dec 40 1k 20meg
let gain_db = db(i(Vmeas))
set wr_singlescale
wrdata core_ac.dat gain_db
let low_db = gain_db[0]
let corner_db = low_db - 3
meas ac f3db when gain_db=corner_db fall=1
meas ac top_db max gain_db
let bw_khz = f3db / 1000
let peaking_db = top_db - low_db
echo "bw_khz = $&bw_khz"
echo "peaking_db = $&peaking_db"
.endc

.end
