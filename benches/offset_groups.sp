* offset_groups: offset_core with each device group's current printed (schematic only, @m names), IB from the real bias, SUM held by the integrator in reset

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
let iref_na = (-@m.xdut.xmref1.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xmref2.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "iref_na = $&iref_na"
let fold_in_na = (@m.xdut.xmf1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmf2.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "fold_in_na = $&fold_in_na"
let fold_out_na = (@m.xdut.xmfo1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmfo2.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "fold_out_na = $&fold_out_na"
let t1_na = (-@m.xdut.xsq1.xmt1.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xdut.xsq1.xmt2.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
echo "t1_na = $&t1_na"
let o1_na = (-@m.xdut.xsq1.xmo1.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xdut.xsq1.xmo2.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
echo "o1_na = $&o1_na"
let h1_na = (-@m.xdut.xsq1.xmh.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
echo "h1_na = $&h1_na"
let k1_na = (@m.xdut.xsq1.xmk2.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "k1_na = $&k1_na"
let p1_na = (-@m.xdut.xsq1.xmp.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "p1_na = $&p1_na"
let qa1_na = (-@m.xdut.xsq1.xmqa.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "qa1_na = $&qa1_na"
let qb1_na = (-@m.xdut.xsq1.xmqb.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "qb1_na = $&qb1_na"
let t2_na = (-@m.xdut.xsq2.xmt1.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xdut.xsq2.xmt2.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
echo "t2_na = $&t2_na"
let o2_na = (-@m.xdut.xsq2.xmo1.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xdut.xsq2.xmo2.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
echo "o2_na = $&o2_na"
let h2_na = (-@m.xdut.xsq2.xmh.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
echo "h2_na = $&h2_na"
let k2_na = (@m.xdut.xsq2.xmk2.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "k2_na = $&k2_na"
let p2_na = (-@m.xdut.xsq2.xmp.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "p2_na = $&p2_na"
let qa2_na = (-@m.xdut.xsq2.xmqa.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "qa2_na = $&qa2_na"
let qb2_na = (-@m.xdut.xsq2.xmqb.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "qb2_na = $&qb2_na"
let t3_na = (-@m.xdut.xsq3.xmt1.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xdut.xsq3.xmt2.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
echo "t3_na = $&t3_na"
let o3_na = (-@m.xdut.xsq3.xmo1.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xdut.xsq3.xmo2.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
echo "o3_na = $&o3_na"
let h3_na = (-@m.xdut.xsq3.xmh.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
echo "h3_na = $&h3_na"
let k3_na = (@m.xdut.xsq3.xmk2.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "k3_na = $&k3_na"
let p3_na = (-@m.xdut.xsq3.xmp.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "p3_na = $&p3_na"
let qa3_na = (-@m.xdut.xsq3.xmqa.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "qa3_na = $&qa3_na"
let qb3_na = (-@m.xdut.xsq3.xmqb.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "qb3_na = $&qb3_na"
let ni1_na = (@m.xdut.xin1.xmni.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "ni1_na = $&ni1_na"
let no1_na = (@m.xdut.xin1.xmno.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "no1_na = $&no1_na"
let n31_na = (@m.xdut.xin1.xmn3.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "n31_na = $&n31_na"
let ro1_na = (-@m.xdut.xin1.xmro1.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xin1.xmro2.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "ro1_na = $&ro1_na"
let r31_na = (-@m.xdut.xin1.xmr31.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xin1.xmr32.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "r31_na = $&r31_na"
let ni2_na = (@m.xdut.xin2.xmni.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "ni2_na = $&ni2_na"
let no2_na = (@m.xdut.xin2.xmno.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "no2_na = $&no2_na"
let n32_na = (@m.xdut.xin2.xmn3.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "n32_na = $&n32_na"
let ro2_na = (-@m.xdut.xin2.xmro1.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xin2.xmro2.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "ro2_na = $&ro2_na"
let r32_na = (-@m.xdut.xin2.xmr31.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xin2.xmr32.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "r32_na = $&r32_na"
.endc

.end
