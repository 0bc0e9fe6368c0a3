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
L 4 100 -60 120 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=IB_CORE dir=out}
T {IB_CORE} 95 -66 0 1 0.2 0.2 {}
L 4 100 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=IB_OTA dir=out}
T {IB_OTA} 95 -26 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=IB_DAC dir=out}
T {IB_DAC} 95 14 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=VREF dir=out}
T {VREF} 95 54 0 1 0.2 0.2 {}
