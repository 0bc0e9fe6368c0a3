v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -100 100 100 {}
T {@symname} -90 110 0 0 0.3 0.3 {}
T {@name} -90 -130 0 0 0.3 0.3 {}
L 4 -60 -120 -60 -100 {}
B 5 -62.5 -122.5 -57.5 -117.5 {name=VDD dir=inout}
T {VDD} -54 -95 1 0 0.2 0.2 {}
L 4 -60 100 -60 120 {}
B 5 -62.5 117.5 -57.5 122.5 {name=VSS dir=inout}
T {VSS} -54 95 3 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=IN1 dir=in}
T {IN1} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=IN2 dir=in}
T {IN2} -95 -26 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=ZERO dir=in}
T {ZERO} -95 14 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=IB dir=in}
T {IB} -95 54 0 0 0.2 0.2 {}
L 4 100 -60 120 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=OUT dir=out}
T {OUT} 95 -66 0 1 0.2 0.2 {}
