* core_dc_toy: an ideal product with known gain, feedthrough, square term and offset, under the
* element and node names that the control lines of the core_dc bench read

.param k=3e6 f1=0.05 f2=0 c=1e5 offset=-2n r1=1meg r2=0.5meg

Vin_level vin_ret 0 0.53
Iin1 vin_ret in1 dc 0
Rin1 in1 vin_ret {r1}
Iin2 vin_ret in2 dc 0
Rin2 in2 vin_ret {r2}

* the product leaves through Vmeas into a held summing node, with a and b read across the input resistors
Bout 0 out I = {offset} + {k}*(v(in1,vin_ret)/{r1})*(v(in2,vin_ret)/{r2}) + {f1}*v(in1,vin_ret)/{r1}
+ + {f2}*v(in2,vin_ret)/{r2} + {c}*(v(in2,vin_ret)/{r2})*(v(in2,vin_ret)/{r2})
Vmeas out sum dc 0
Vsum sum 0 0.9
