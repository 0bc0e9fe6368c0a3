* core_dc_toy: an ideal product with known gain, feedthrough, square term and offset, under the
* element and node names that the control lines of the core_dc bench read

.param k=3e6 f1=0.05 f2=0 c=1e5 offset=-2n r1=1meg r2=0.5meg lag=0

Vin_level vin_ret 0 0.53
.param hold=1u edge=0.1u
.csparam hold={hold}
.csparam edge={edge}
Vstep1 step1 0 pwl(0 -100 {1*hold-edge} -100 {1*hold} -75 {2*hold-edge} -75 {2*hold} -50
+ {3*hold-edge} -50 {3*hold} -25 {4*hold-edge} -25 {4*hold} 0 {5*hold-edge} 0 {5*hold} 25
+ {6*hold-edge} 25 {6*hold} 50 {7*hold-edge} 50 {7*hold} 75 {8*hold-edge} 75 {8*hold} 100
+ {9*hold-edge} 100 {9*hold} 100 {10*hold-edge} 100 {10*hold} 75 {11*hold-edge} 75 {11*hold} 50
+ {12*hold-edge} 50 {12*hold} 25 {13*hold-edge} 25 {13*hold} 0 {14*hold-edge} 0 {14*hold} -25
+ {15*hold-edge} -25 {15*hold} -50 {16*hold-edge} -50 {16*hold} -75 {17*hold-edge} -75
+ {17*hold} -100 {18*hold-edge} -100 {18*hold} -100) r=0
Gin1 vin_ret in1 step1 0 1n
Rin1 in1 vin_ret {r1}
Cin1 in1 vin_ret {lag}
Vstep2 step2 0 pwl(0 -100 {9*hold-edge} -100 {9*hold} -75 {18*hold-edge} -75 {18*hold} -50
+ {27*hold-edge} -50 {27*hold} -25 {36*hold-edge} -25 {36*hold} 0 {45*hold-edge} 0 {45*hold} 25
+ {54*hold-edge} 25 {54*hold} 50 {63*hold-edge} 50 {63*hold} 75 {72*hold-edge} 75 {72*hold} 100
+ {81*hold-edge} 100)
Gin2 vin_ret in2 step2 0 1n
Rin2 in2 vin_ret {r2}

* the product leaves through Vmeas into a held summing node, with a and b read across the input resistors
Bout 0 out I = {offset} + {k}*(v(in1,vin_ret)/{r1})*(v(in2,vin_ret)/{r2}) + {f1}*v(in1,vin_ret)/{r1}
+ + {f2}*v(in2,vin_ret)/{r2} + {c}*(v(in2,vin_ret)/{r2})*(v(in2,vin_ret)/{r2})
Vmeas out sum dc 0
Vsum sum 0 0.9
