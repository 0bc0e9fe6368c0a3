* comp_offset comparator decision offset and kickback on the integrator output

.include spice/wacmul_integ.spice

Vdd vdd 0 {vdd}

* bias and reference, unused currents into diode loads
Xbias vdd 0 ib_core ib_ota ib_dac vref wacmul_bias
Xload_core ib_core ib_core 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Xload_dac ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Cvref_wire vref 0 20f

* integrator in integrate mode drives the comparator input
Xinteg vdd 0 vref sum out rst ib_ota wacmul_integ
Ccore sum 0 0.3p
Cdac sum 0 50f
Csum_wire sum 0 20f
Cout_wire out 0 15f

* reset until 5 us, 25 mV up in 1 us, then down at 0.25 mV per strobe
Icore 0 sum pwl(0 0 5u 0 5.01u -25n 6u -25n 6.01u 0.25n)
Vrst_src rst_src 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
Xrst_buf rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

* comparator, 1 MHz strobe through a kit buffer, next stage as load
Vclk_src clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
Xclk_buf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Xcomp vdd 0 out vref clk comp wacmul_comp
Xcomp_buf comp 0 0 vdd vdd comp_buf sky130_fd_sc_hd__buf_2

.save v(out) v(vref) v(comp) v(vdd)

.control
set num_threads=1
tran 2n 210u

let diff = v(out) - v(vref)
let supply = v(vdd)
let half = supply[0]/2

* decision must start high and end low
meas tran early find v(comp) at=10u
meas tran late find v(comp) at=209u
if early > half & late < half
  * the first low decision and the strobe edge at k + 0.5 us before it
  meas tran flip when v(comp)=half fall=1 from=10u
  let strobe = floor((flip - 0.5u)*1e6)*1e-6 + 0.5u
  let before_low = strobe - 10n
  let before_high = strobe - 1.01u
  meas tran diff_low find diff at=$&before_low
  meas tran diff_high find diff at=$&before_high
  let offset_mv = (diff_low + diff_high)/2*1e3
  let offset_na = offset_mv/48
  echo "offset_mv = $&offset_mv"
  echo "offset_na = $&offset_na"
else
  echo "error: no decision threshold within the 25 mV sweep"
end

* kickback, largest excursion over one strobe cycle from the level before it
meas tran out_before find v(out) at=20.49u
meas tran out_max max v(out) from=20.49u to=21.49u
meas tran out_min min v(out) from=20.49u to=21.49u
meas tran ref_before find v(vref) at=20.49u
meas tran ref_max max v(vref) from=20.49u to=21.49u
meas tran ref_min min v(vref) from=20.49u to=21.49u
let kick_inp_mv = max(out_max - out_before, out_before - out_min)*1e3
let kick_inn_mv = max(ref_max - ref_before, ref_before - ref_min)*1e3
echo "kick_inp_mv = $&kick_inp_mv"
echo "kick_inn_mv = $&kick_inn_mv"
.endc

.end
