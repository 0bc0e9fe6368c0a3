* wacmul_bias start-up from every node at zero

.param tramp=10u

vsup vdd 0 pwl(0 0 {tramp} {vdd})

Xbias vdd 0 ib_core ib_ota ib_dac vref wacmul_bias

* loads like the inputs of the blocks
vcore ib_core core_in 0
XMcore core_in core_in 0 0 sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vota ib_ota ota_in 0
XMota ota_in ota_in 0 0 sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vdac ib_dac dac_in 0
XMdac dac_in dac_in 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cref vref 0 0.5p

.save i(vsup) i(vcore) i(vota) i(vdac) v(vref)
.save @m.xbias.xm5.msky130_fd_pr__pfet_01v8[id]
.save @m.xbias.xm6_1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xm6_2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xm6_3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xm6_4.msky130_fd_pr__pfet_01v8_lvt[id]

.control
tran 20n 100u uic

meas tran ib_final avg i(vcore) from=90u to=100u
let band = abs(i(vcore) - ib_final) / abs(ib_final)
meas tran t_settle when band=0.02 cross=last
let settle_us = t_settle * 1e6
echo "settle_us = $&settle_us"

meas tran core avg i(vcore) from=90u to=100u
meas tran ota avg i(vota) from=90u to=100u
meas tran dac avg i(vdac) from=90u to=100u
meas tran vref_v avg v(vref) from=90u to=100u
meas tran kick avg @m.xbias.xm5.msky130_fd_pr__pfet_01v8[id] from=90u to=100u
meas tran sense1 avg @m.xbias.xm6_1.msky130_fd_pr__pfet_01v8_lvt[id] from=90u to=100u
meas tran sense2 avg @m.xbias.xm6_2.msky130_fd_pr__pfet_01v8_lvt[id] from=90u to=100u
meas tran sense3 avg @m.xbias.xm6_3.msky130_fd_pr__pfet_01v8_lvt[id] from=90u to=100u
meas tran sense4 avg @m.xbias.xm6_4.msky130_fd_pr__pfet_01v8_lvt[id] from=90u to=100u
meas tran supply avg i(vsup) from=90u to=100u

let ib_core_na = core * 1e9
let ib_ota_na = ota * 1e9
let ib_dac_na = dac * 1e9
let startup_na = (abs(kick) + abs(sense1 + sense2 + sense3 + sense4)) * 1e9
let idd_ua = (-supply - core - ota - dac) * 1e6
echo "ib_core_na = $&ib_core_na"
echo "ib_ota_na = $&ib_ota_na"
echo "ib_dac_na = $&ib_dac_na"
echo "vref_v = $&vref_v"
echo "startup_na = $&startup_na"
echo "idd_ua = $&idd_ua"
.endc

.end
