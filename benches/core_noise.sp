* core_noise output current noise of the core and trim dac at the summing node, from .noise

.param vin_level=0.53

Vdd vdd 0 {vdd}

Xbias vdd 0 ib_core ib_ota ib_dac vref wacmul_bias
Xload_ota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Cvref_wire vref 0 20f

* pilot reference at 100 nA dc on in2, signal input in1 at zero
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

Vb5 d5 0 {vdd}
Xbuf5 d5 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
Xbuf_low 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
Xdac vdd 0 b5 low low low low low low ib_dac out wacmul_dac

* summing node held at mid-supply, its current read by a noiseless ccvs at 1 V per nA
Vsum out sum dc 0
Vhold sum 0 {vdd/2}
Csum_wire out 0 20f
Hread read 0 Vsum 1e9

.control
set num_threads=1
* spot densities at 1 kHz and at the pilot frequency, in fA per root Hz
noise v(read) Iin1 lin 1 1k 1k
let noise_1k_fa = onoise_spectrum * 1e6
echo "noise_1k_fa = $&noise_1k_fa"
noise v(read) Iin1 lin 1 20k 20k
let noise_20k_fa = onoise_spectrum * 1e6
echo "noise_20k_fa = $&noise_20k_fa"

* rms over the noise bandwidth of one 48 us window, 1/(2T), from 100 Hz because the sampled
* reset level removes what is slower than a bit
noise v(read) Iin1 dec 50 100 10.4k
let window_rms_pa = onoise_total * 1e3
echo "window_rms_pa = $&window_rms_pa"
.endc

.end
