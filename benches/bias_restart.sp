* bias_restart bias block restart after a supply dip to 0 V and to 1.0 V

.param vdip=0
.param tramp=10u
.param tedge=3u
.param tdip=60u
.param tlow=20u
.param treturn={tdip + tedge + tlow}

vsup vdd 0 pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip + tedge} {vdip} {treturn} {vdip} {treturn + tedge} {vdd})

Xbias vdd 0 ib_core ib_ota ib_dac vref wacmul_bias

* loads like the inputs of the blocks
vcore ib_core core_in 0
XMcore core_in core_in 0 0 sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vota ib_ota ota_in 0
XMota ota_in ota_in 0 0 sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vdac ib_dac dac_in 0
XMdac dac_in dac_in 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cref vref 0 0.5p

* second copy with its loop stopped
* x follows the supply down through m6 in every dip, so no dip reaches the stopped state with x high;
* this copy gets there by holding ng at ground for 5 us after start-up, with the supply up
vsup_stop vdd_stop 0 pwl(0 0 {tramp} {vdd})
Xstop vdd_stop 0 ib_stop ota_stop dac_stop vref_stop wacmul_bias
vstop ib_stop stop_in 0
XMstop stop_in stop_in 0 0 sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMstop_ota ota_stop ota_stop 0 0 sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMstop_dac dac_stop dac_stop 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cref_stop vref_stop 0 0.5p
vdisturb disturb_src 0 pwl(0 0 60u 0 60.1u {vdd} 65u {vdd} 65.1u 0)
Xdisturb_buf disturb_src 0 0 vdd_stop vdd_stop disturb sky130_fd_sc_hd__buf_2
XMdisturb xstop.ng disturb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save i(vcore) i(vstop) v(vdd) v(xbias.x)
.save @m.xbias.xm25.msky130_fd_pr__nfet_01v8_lvt[id]

.control
* the return edge starts at 83 us, the disturbance ends at 65 us, and the run ends at 200 us
let t_return = 83e-6
let t_released = 65e-6
let t_end = 200e-6
let restart = vector(2)
let index = 0

foreach level 0 1.0
  alterparam vdip=$level
  reset
  tran 20n 200u uic

  meas tran ib_before avg i(vcore) from=50u to=60u
  meas tran ib_final avg i(vcore) from=190u to=200u
  let band = abs(i(vcore) - ib_final) / abs(ib_final)
  let t_settle = t_return
  meas tran band_max max band from=$&t_return to=$&t_end
  if band_max > 0.02
    meas tran t_settle when band=0.02 cross=last from=$&t_return to=$&t_end
  end

  * a bias that never comes back reads as the whole window after the dip, which fails the row
  if abs(ib_final - ib_before) > 0.02 * abs(ib_before)
    echo "note: dip to $level V, bias at $&ib_final A at the end against $&ib_before A before"
    let restart[index] = (t_end - t_return) * 1e6
  else
    let restart[index] = (t_settle - t_return) * 1e6
  end
  let index = index + 1
end

* stopped copy
meas tran stop_before avg i(vstop) from=50u to=60u
meas tran stop_final avg i(vstop) from=190u to=200u
if abs(stop_final - stop_before) < 0.02 * abs(stop_before)
  let band_stop = abs(i(vstop) - stop_final) / abs(stop_final)
  meas tran t_stop when band_stop=0.02 cross=last from=$&t_released to=$&t_end
  let stopped_us = (t_stop - t_released) * 1e6
  echo "stopped_us = $&stopped_us"
else
  echo "note: the stopped copy carries $&stop_final A at the end against $&stop_before A before"
  let stopped_us = (t_end - t_released) * 1e6
  echo "stopped_us = $&stopped_us"
end

* the row reads the worst of the two dips and the stopped copy
let restart_zero_us = restart[0]
let restart_low_us = restart[1]
echo "restart_zero_us = $&restart_zero_us"
echo "restart_low_us = $&restart_low_us"
let restart_us = max(max(restart_zero_us, restart_low_us), stopped_us)
echo "restart_us = $&restart_us"

* discharge current and the kick's margin in normal operation
meas tran discharge avg @m.xbias.xm25.msky130_fd_pr__nfet_01v8_lvt[id] from=190u to=200u
let x_margin = v(vdd) - v(xbias.x)
meas tran x_low avg x_margin from=190u to=200u
let discharge_pa = discharge * 1e12
let x_drop_mv = x_low * 1e3
echo "discharge_pa = $&discharge_pa"
echo "x_drop_mv = $&x_drop_mv"
.endc

.end
