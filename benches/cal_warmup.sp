* offset after a warm-up or cool-down, with the trim code found at the other end of the range

.param vin_level=0.53

vsup vdd 0 {vdd}

Xbias vdd 0 ib_core ib_ota ib_dac vref wacmul_bias
Xload_ota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
cvref vref 0 20f

* both sources quiet and zeroed, as during calibration
vin_ret vin_ret 0 {vin_level}
iin1 vin_ret in1 dc 0
rin1 in1 vin_ret 100meg
cin1 in1 vin_ret 1p
iin2 vin_ret in2 dc 0
rin2 in2 vin_ret 100meg
cin2 in2 vin_ret 0.2p
vzero dzero 0 {vdd}
Xbuf_zero dzero 0 0 vdd vdd zero sky130_fd_sc_hd__buf_2

Xcore vdd 0 in1 in2 zero ib_core sum wacmul_core

* trim dac into the summing node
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
Xdac vdd 0 b5 b4 b3 b2 b1 b0 half ib_dac sum wacmul_dac

* the integrator holds SUM at VREF, so a source at mid-supply reads the net current
vsum sum 0 {vdd/2}

.control
* results live in vectors made before the first analysis, which every op plot can reach
let high = @vsup[dc]
let bits = vector(6) * 0
let untrimmed = vector(2) * 0
let calibrated = vector(2) * 0
let moved = vector(2) * 0
let codes = vector(2) * 0
let halfon = 0
let bitnum = 5
let level = 0
let pass = 0
let step = 0

while pass < 2
  let step = 0
  while step < 9
    if step = 0
      if pass = 0
        set temp = 0
      else
        set temp = 70
      end
      let bits = vector(6) * 0
      let bits[5] = 1
      let halfon = 0
    end
    if step > 0 & step < 7
      let bitnum = 6 - step
      let bits[bitnum] = 1
    end
    if step = 7
      let halfon = 1
    end
    if step = 8
      if pass = 0
        set temp = 70
      else
        set temp = 0
      end
    end

    let level = bits[5] * high
    alter vb5 dc = $&level
    let level = bits[4] * high
    alter vb4 dc = $&level
    let level = bits[3] * high
    alter vb3 dc = $&level
    let level = bits[2] * high
    alter vb2 dc = $&level
    let level = bits[1] * high
    alter vb1 dc = $&level
    let level = bits[0] * high
    alter vb0 dc = $&level
    let level = halfon * high
    alter vhalf dc = $&level
    op

    * a net current into SUM drives OUT below VREF, and the search drops the bit
    if step = 0
      let untrimmed[pass] = i(vsum)
    end
    if step > 0 & step < 7
      if i(vsum) > 0
        let bits[bitnum] = 0
      end
    end
    if step = 7
      let calibrated[pass] = i(vsum)
      let codes[pass] = 32 * bits[5] + 16 * bits[4] + 8 * bits[3] + 4 * bits[2] + 2 * bits[1] + bits[0]
    end
    if step = 8
      let moved[pass] = i(vsum)
    end
    let step = step + 1
  end
  let pass = pass + 1
end

setplot const
let warm_na = moved[0] * 1e9
let cool_na = moved[1] * 1e9
let warmup_na = vecmax(abs(moved)) * 1e9
let calibrated_na = vecmax(abs(calibrated)) * 1e9
let untrimmed_cold_na = untrimmed[0] * 1e9
let untrimmed_hot_na = untrimmed[1] * 1e9
let code_cold = codes[0]
let code_hot = codes[1]
echo "warmup_na = $&warmup_na"
echo "warm_na = $&warm_na"
echo "cool_na = $&cool_na"
echo "calibrated_na = $&calibrated_na"
echo "untrimmed_cold_na = $&untrimmed_cold_na"
echo "untrimmed_hot_na = $&untrimmed_hot_na"
echo "code_cold = $&code_cold"
echo "code_hot = $&code_hot"
.endc

.end
