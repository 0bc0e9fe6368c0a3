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
L 4 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=IN dir=in}
T {IN} -95 -86 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=ZERO dir=in}
T {ZERO} -95 -46 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=ZERO_B dir=in}
T {ZERO_B} -95 -6 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=BIASP dir=in}
T {BIASP} -95 34 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VCN dir=in}
T {VCN} -95 74 0 0 0.2 0.2 {}
L 4 100 -40 120 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=OWN dir=inout}
T {OWN} 95 -46 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=SQ3 dir=inout}
T {SQ3} 95 34 0 1 0.2 0.2 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=VCP dir=in}
T {VCP} 95 -6 0 1 0.2 0.2 {}
