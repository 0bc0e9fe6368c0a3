* comp_offset read-path decision offset at the integrator input, one calibration bit per run

.include spice/wacmul_integ.spice

Vdd vdd 0 {vdd}

* bias and reference, unused currents into diode loads
Xbias vdd 0 ib_core ib_ota ib_dac vref wacmul_bias
Xload_core ib_core ib_core 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Xload_dac ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Cvref_wire vref 0 20f

* integrator with its core and trim dac loads
Xinteg vdd 0 vref sum out rst sample hold ib_ota wacmul_integ
Ccore sum 0 0.3p
Cdac sum 0 50f
Csum_wire sum 0 20f
Cout_wire out 0 15f
Chold_wire hold 0 5f
Cread_wire read 0 5f

* a saturating bit with OUT at the upper rail, then the test current from the next reset on
Isaturate 0 sum pwl(0 0 5u 0 5.01u -40n 30u -40n 30.01u 0)
Itest 0 sum dc 0

* reset and sample as the logic drives them, the strobe on the falling edge 48 us after the sample opens,
* and the next reset half a cycle into the strobe
Vrst_src rst_src 0 pwl(0 {vdd} 5u {vdd} 5.005u 0 30u 0 30.005u {vdd} 33u {vdd} 33.005u 0 82u 0 82.005u {vdd})
Vsample_src sample_src 0 pwl(0 {vdd} 5.5u {vdd} 5.505u 0 30u 0 30.005u {vdd} 33.5u {vdd} 33.505u 0
+ 82u 0 82.005u {vdd})
Vclk_src clk_src 0 pwl(0 0 81.5u 0 81.505u {vdd} 82.5u {vdd} 82.505u 0)
Xrst_buf rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
Xsample_buf sample_src 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
Xclk_buf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* comparator, next stage as load
Xmatch 0 out read wacmul_integ_match
Xcomp vdd 0 read hold clk comp wacmul_comp
Xcomp_buf comp 0 0 vdd vdd comp_buf sky130_fd_sc_hd__buf_2

* copy of the integrator capacitor, ramped to read its value at this corner
Xcap_probe cap_probe 0 sky130_fd_pr__cap_mim_m3_1 W={integ_cap_w} L={integ_cap_l} MF=1
Vcap_probe cap_probe 0 pwl(0 0 1u 1)

.save v(out) v(read) v(hold) v(comp_buf) v(vdd) i(vcap_probe)

.control
set num_threads=1

* results live in vectors made before the first analysis, which every plot can reach
let low = -1.28e-9
let high = 1.28e-9
let middle = 0
let step = 0
let cap = 0
let kick_read = 0
let kick_hold = 0
let hold_error = 0
let upsets = 0

* bisection on the test current, the decision read 200 ns after the strobe as the logic's timing allows,
* and again once the next reset has closed and the strobe has ended
while step < 8
  let middle = (low + high)/2
  alter itest dc = $&middle
  * at a 50 ns step limit the held decision flipped after the read in two of fifteen runs
  tran 5n 83.5u 0 20n

  meas tran comp_read find v(comp_buf) at=81.7u
  meas tran comp_late find v(comp_buf) at=83.4u
  meas tran supply find v(vdd) at=83.4u
  if (comp_read > supply/2) ne (comp_late > supply/2)
    let upsets = upsets + 1
  end

  * a net current out of SUM makes OUT rise past the sampled level
  if comp_read > supply/2
    let low = middle
  else
    let high = middle
  end

  if step = 0
    meas tran probe_current avg i(vcap_probe) from=0.2u to=0.8u
    let cap = -probe_current/1e6
  end

  if step = 7
    meas tran read_before find v(read) at=81.49u
    meas tran read_max max v(read) from=81.49u to=81.99u
    meas tran read_min min v(read) from=81.49u to=81.99u
    meas tran hold_before find v(hold) at=81.49u
    meas tran hold_max max v(hold) from=81.49u to=81.99u
    meas tran hold_min min v(hold) from=81.49u to=81.99u
    let kick_read = max(read_max - read_before, read_before - read_min)
    let kick_hold = max(hold_max - hold_before, hold_before - hold_min)
    meas tran out_open find v(out) at=33.5u
    meas tran hold_open find v(hold) at=34u
    let hold_error = hold_open - out_open
  end

  let step = step + 1
end

setplot const
let edge = 1.27e-9
if upsets > 0
  echo "error: the held decision changed after the read in $&upsets runs"
end
if upsets = 0 & low > -edge & high < edge
  let offset = (low + high)/2
  let offset_na = offset*1e9
  let cap_pf = cap*1e12
  let offset_mv = offset*48e-6/cap*1e3
  let kick_inp_mv = kick_read*1e3
  let kick_inn_mv = kick_hold*1e3
  let hold_error_mv = hold_error*1e3
  echo "offset_na = $&offset_na"
  echo "offset_mv = $&offset_mv"
  echo "cap_pf = $&cap_pf"
  echo "kick_inp_mv = $&kick_inp_mv"
  echo "kick_inn_mv = $&kick_inn_mv"
  echo "hold_error_mv = $&hold_error_mv"
end
if low <= -edge | high >= edge
  echo "error: no decision threshold within 1.28 nA of zero"
end
.endc

.end
