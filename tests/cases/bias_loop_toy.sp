* bias_loop_toy: three ideal loops with known return ratios and poles, and a signal path with a known pole,
* under the element and node names that the control lines of the bias_loop bench read

* each loop: node nlb (1 kOhm) drives node nt through 1 mS (nt: 1 kOhm and the pole's capacitor), and
* nt pulls rr mS out of nlb, so RR = 1k * rr m * 1m * 1k = rr with one pole at fp
.param rr1=1 rr2=2 rr3=0.5 fp1=200k fp2=100k fp3=400k fs=300k

Vdd vdd 0 1.8

Rlb1 nlb1 0 1k
Gt1 0 nt1 nlb1 0 1m
Rt1 nt1 0 1k
Ct1 nt1 0 {1/(6.283185307*1k*fp1)}
Gf1 nlb1 0 nt1 0 {rr1*1m}
Iinj1 0 nlb1 dc 0 ac 0
Ckill1 nt1 vdd 1e-18
Copen1 nlb1 vdd 1e-18
Eprobe1 lb1 0 nlb1 0 1

Rlb2 nlb2 0 1k
Gt2 0 nt2 nlb2 0 1m
Rt2 nt2 0 1k
Ct2 nt2 0 {1/(6.283185307*1k*fp2)}
Gf2 nlb2 0 nt2 0 {rr2*1m}
Iinj2 0 nlb2 dc 0 ac 0
Ckill2 nt2 vdd 1e-18
Copen2 nlb2 vdd 1e-18
Eprobe2 lb2 0 nlb2 0 1

Rlb3 nlb3 0 1k
Gt3 0 nt3 nlb3 0 1m
Rt3 nt3 0 1k
Ct3 nt3 0 {1/(6.283185307*1k*fp3)}
Gf3 nlb3 0 nt3 0 {rr3*1m}
Iinj3 0 nlb3 dc 0 ac 0
Ckill3 nt3 vdd 1e-18
Copen3 nlb3 vdd 1e-18
Eprobe3 lb3 0 nlb3 0 1

* signal path: one pole at fs, read as the current in Vmeas
Iin1 0 s dc 0 ac 0
Rs s 0 1k
Cs s 0 {1/(6.283185307*1k*fs)}
Iin2 0 s2 dc 0
Rs2 s2 0 1k
Gsig vm 0 s 0 1m
Vmeas vm 0 0
