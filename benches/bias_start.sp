* wacmul_bias start-up from every node at zero

.include spice/wacmul_integ.spice

.param tramp=10u
.param vin_level=0.53

vsup vdd 0 pwl(0 0 {tramp} {vdd})

* the bias draws through its own 0 V source, so idd_ua leaves out the loads
vbias vdd vdd_bias 0
Xbias vdd_bias 0 ib_core ib_ota ib_dac vref wacmul_bias

* each output read into its real next stage
vcore ib_core core_ib 0
vota ib_ota ota_ib 0
vdac ib_dac dac_ib 0
Xloads vdd vref core_ib ota_ib dac_ib bias_loads

* core with zero asserted, integrator held in reset and trim DAC at code 32, all on one summing node,
* every control through a kit buffer from the supply so that it ramps with it
.subckt bias_loads vdd vref core_ib ota_ib dac_ib

Vin_level vin_ret 0 {vin_level}
Iin1 vin_ret in1 dc 0
Rin1 in1 vin_ret 1G
Cin1 in1 vin_ret 0.2p
Iin2 vin_ret in2 dc 0
Rin2 in2 vin_ret 1G
Cin2 in2 vin_ret 0.2p
Cin1_wire in1 0 10f
Cin2_wire in2 0 10f

Xzero_buf vdd 0 0 vdd vdd zero sky130_fd_sc_hd__buf_2
Xcore vdd 0 in1 in2 zero core_ib sum wacmul_core

Xrst_buf vdd 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
Xinteg vdd 0 vref sum integ_out rst rst integ_hold ota_ib wacmul_integ
Cinteg_out integ_out 0 15f

Xbuf5 vdd 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
Xbuf_low 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
Xdac vdd 0 b5 low low low low low low dac_ib sum wacmul_dac

Csum_wire sum 0 20f
Cvref_wire vref 0 20f

.ends

.save i(vbias) i(vcore) i(vota) i(vdac) v(vref)
.save @m.xbias.xm5.msky130_fd_pr__pfet_01v8[id]
.save @m.xbias.xm16_1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xm23_1.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xbias.xm6_1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xm6_2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xm6_3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xm6_4.msky130_fd_pr__pfet_01v8_lvt[id]

.control
tran 100n 100u uic

meas tran ib_final avg i(vcore) from=90u to=100u
let band = abs(i(vcore) - ib_final) / abs(ib_final)
meas tran t_settle when band=0.02 cross=last
let settle_us = t_settle * 1e6
echo "settle_us = $&settle_us"

* vref to 1 mV of its level over the last 10 us; one that still wanders there reads as the whole run
meas tran vref_final avg v(vref) from=90u to=100u
let vref_band = abs(v(vref) - vref_final)
meas tran vref_wander max vref_band from=90u to=100u
if vref_wander > 1e-3
  echo "note: vref moves by $&vref_wander V in the last 10 us"
  let vref_settle_us = 100
else
  meas tran t_vref when vref_band=1e-3 cross=last
  let vref_settle_us = t_vref * 1e6
end
echo "vref_settle_us = $&vref_settle_us"

meas tran core avg i(vcore) from=90u to=100u
meas tran ota avg i(vota) from=90u to=100u
meas tran dac avg i(vdac) from=90u to=100u
meas tran vref_v avg v(vref) from=90u to=100u
meas tran kick avg @m.xbias.xm5.msky130_fd_pr__pfet_01v8[id] from=90u to=100u
meas tran sense1 avg @m.xbias.xm6_1.msky130_fd_pr__pfet_01v8_lvt[id] from=90u to=100u
meas tran sense2 avg @m.xbias.xm6_2.msky130_fd_pr__pfet_01v8_lvt[id] from=90u to=100u
meas tran sense3 avg @m.xbias.xm6_3.msky130_fd_pr__pfet_01v8_lvt[id] from=90u to=100u
meas tran sense4 avg @m.xbias.xm6_4.msky130_fd_pr__pfet_01v8_lvt[id] from=90u to=100u
meas tran supply avg i(vbias) from=90u to=100u
meas tran divider avg @m.xbias.xm16_1.msky130_fd_pr__pfet_01v8_lvt[id] from=90u to=100u
meas tran restart_source avg @m.xbias.xm23_1.msky130_fd_pr__pfet_01v8_lvt[id] from=90u to=100u

let ib_core_na = core * 1e9
let ib_ota_na = ota * 1e9
let ib_dac_na = dac * 1e9
let startup_na = (abs(kick) + abs(sense1 + sense2 + sense3 + sense4)) * 1e9
let idd_ua = (supply - core - ota - dac) * 1e6
echo "ib_core_na = $&ib_core_na"
echo "ib_ota_na = $&ib_ota_na"
echo "ib_dac_na = $&ib_dac_na"
echo "vref_v = $&vref_v"
echo "startup_na = $&startup_na"
echo "idd_ua = $&idd_ua"
let divider_na = abs(divider) * 1e9
let restart_source_na = abs(restart_source) * 1e9
echo "divider_na = $&divider_na"
echo "restart_source_na = $&restart_source_na"
.endc

.end
