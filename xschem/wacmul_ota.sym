v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -80 100 80 {}
T {@symname} -90 90 0 0 0.3 0.3 {}
T {@name} -90 -110 0 0 0.3 0.3 {}
L 4 -60 -100 -60 -80 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=VDD dir=inout}
T {VDD} -54 -75 1 0 0.2 0.2 {}
L 4 -60 80 -60 100 {}
B 5 -62.5 97.5 -57.5 102.5 {name=VSS dir=inout}
T {VSS} -54 75 3 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INP dir=in}
T {INP} -95 -46 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=INN dir=in}
T {INN} -95 -6 0 0 0.2 0.2 {}
L 4 100 -40 120 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=OUT dir=out}
T {OUT} 95 -46 0 1 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=IB dir=in}
T {IB} -95 34 0 0 0.2 0.2 {}
