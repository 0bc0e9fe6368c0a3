* wacmul_dac transfer, half step and temperature drift of the trim

vsup vdd 0 {vdd}
vdda vdda 0 {vdd}
vsum sum 0 {vdd/2}

Xbias vdd 0 ib_core ib_ota ib_dac vref wacmul_bias
vcore ib_core core_in 0
XMcore core_in core_in 0 0 sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cref vref 0 0.5p

vdacin ib_dac dac_in 0
Xdac vdda 0 b5 b4 b3 b2 b1 b0 half dac_in out wacmul_dac

* out reaches the summing node over a short wire
rwire out sum 200
cwire out 0 10f

* bits through kit buffers
vb5 d5 0 0
vb4 d4 0 0
vb3 d3 0 0
vb2 d2 0 0
vb1 d1 0 0
vb0 d0 0 0
vhalf dh 0 0
Xbuf5 d5 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
Xbuf4 d4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
Xbuf3 d3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
Xbuf2 d2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
Xbuf1 d1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
Xbuf0 d0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
Xbufh dh 0 0 vdd vdd half sky130_fd_sc_hd__buf_2

.control
let high = @vsup[dc]
* results live in the const plot, which every op can reach
let itrim = vector(64)
let saved = vector(7)
let code = 0
while code < 64
  let bit5 = floor(code / 32) % 2
  let bit4 = floor(code / 16) % 2
  let bit3 = floor(code / 8) % 2
  let bit2 = floor(code / 4) % 2
  let bit1 = floor(code / 2) % 2
  let bit0 = code % 2
  let level5 = bit5 * high
  let level4 = bit4 * high
  let level3 = bit3 * high
  let level2 = bit2 * high
  let level1 = bit1 * high
  let level0 = bit0 * high
  alter vb5 dc = $&level5
  alter vb4 dc = $&level4
  alter vb3 dc = $&level3
  alter vb2 dc = $&level2
  alter vb1 dc = $&level1
  alter vb0 dc = $&level0
  op
  let itrim[code] = i(vsum)
  let code = code + 1
end

* top of the range with half, then the half step at code 32
alter vhalf dc = $&high
op
let saved[6] = i(vsum)
alter vb4 dc = 0
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
op
let saved[0] = i(vsum)
alter vhalf dc = 0

* supply current of the dac at code 32 with its ib, from a transient
tran 10n 10u
meas tran idda avg i(vdda) from=5u to=10u
meas tran iref avg i(vdacin) from=5u to=10u
let saved[5] = iref - idda

* code 0 and ib_core at both ends of the temperature range, last because temp stays set
alter vb5 dc = 0
set temp = 0
op
let saved[1] = i(vsum)
let saved[2] = i(vcore)
set temp = 70
op
let saved[3] = i(vsum)
let saved[4] = i(vcore)

* transfer figures against the end-point line
setplot const
let lsb = (itrim[63] - itrim[0]) / 63
let step = itrim[1,63] - itrim[0,62]
let dnl = step / lsb - 1
let ramp = vector(64)
let inl = (itrim - itrim[0] - ramp * lsb) / lsb
let ilsb_na = lsb * 1e9
let dnl_lsb = vecmax(abs(dnl))
let inl_lsb = vecmax(abs(inl))
let zero_na = itrim[32] * 1e9
let half_na = (saved[0] - itrim[32]) * 1e9
let half_lsb = half_na / ilsb_na
let range_lo_na = itrim[0] * 1e9
let range_hi_na = saved[6] * 1e9
echo "ilsb_na = $&ilsb_na"
echo "dnl_lsb = $&dnl_lsb"
echo "inl_lsb = $&inl_lsb"
echo "zero_na = $&zero_na"
echo "half_na = $&half_na"
echo "half_lsb = $&half_lsb"
echo "range_lo_na = $&range_lo_na"
echo "range_hi_na = $&range_hi_na"
let trim_drift_pct = (saved[3] / saved[1] - 1) * 100
let ib_core_drift_pct = (saved[4] / saved[2] - 1) * 100
echo "trim_drift_pct = $&trim_drift_pct"
echo "ib_core_drift_pct = $&ib_core_drift_pct"

let idd_ua = saved[5] * 1e6
echo "idd_ua = $&idd_ua"
.endc

.end
