v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -180 100 180 {}
T {@symname} -90 190 0 0 0.3 0.3 {}
T {@name} -90 -210 0 0 0.3 0.3 {}
L 4 -60 -200 -60 -180 {}
B 5 -62.5 -202.5 -57.5 -197.5 {name=VDD dir=inout}
T {VDD} -54 -175 1 0 0.2 0.2 {}
L 4 -60 180 -60 200 {}
B 5 -62.5 197.5 -57.5 202.5 {name=VSS dir=inout}
T {VSS} -54 175 3 0 0.2 0.2 {}
L 4 -120 -140 -100 -140 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=B5 dir=in}
T {B5} -95 -146 0 0 0.2 0.2 {}
L 4 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=B4 dir=in}
T {B4} -95 -106 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=B3 dir=in}
T {B3} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=B2 dir=in}
T {B2} -95 -26 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=B1 dir=in}
T {B1} -95 14 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=B0 dir=in}
T {B0} -95 54 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=HALF dir=in}
T {HALF} -95 94 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=IB dir=in}
T {IB} -95 134 0 0 0.2 0.2 {}
L 4 100 -140 120 -140 {}
B 5 117.5 -142.5 122.5 -137.5 {name=OUT dir=out}
T {OUT} 95 -146 0 1 0.2 0.2 {}
