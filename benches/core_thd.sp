* core_thd distortion of the wacmul_core product, 20 kHz sine on IN1 with 100 nA on IN2

.include spice/wacmul_integ.spice

.param vin_level=0.53

Vdd vdd 0 {vdd}

Xbias vdd 0 ib_core ib_ota ib_dac vref wacmul_bias
Cvref_wire vref 0 20f

* input sources, 1 GOhm and 0.2 pF returned to the input level
Vin_level vin_ret 0 {vin_level}
Iin1 vin_ret in1 dc 0 sin(0 100n 20k)
Rin1 in1 vin_ret 1G
Cin1 in1 vin_ret 0.2p
Iin2 vin_ret in2 dc 100n
Rin2 in2 vin_ret 1G
Cin2 in2 vin_ret 0.2p

Vzero zero_src 0 0
Xzero_buf zero_src 0 0 vdd vdd zero sky130_fd_sc_hd__buf_2

Xdut vdd 0 in1 in2 zero ib_core out wacmul_core

* next stage: integrator held in reset so that SUM stays a virtual ground at VREF
* through the whole record, trim DAC at code 32 and the SUM wiring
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
* one period of settling and five for the spectrum, steps of up to 250 ns put on a 50 ns grid
tran 50n 300u 0 250n
linearize i(Vmeas)
wrdata core_thd.txt i(Vmeas)
.endc

.end
