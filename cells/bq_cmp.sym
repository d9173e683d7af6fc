v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 140 100 140 {}
L 4 -100 -20 -100 140 {}
L 4 100 -20 100 140 {}
L 7 -120 10 -100 10 {}
T {VDD} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VDD dir=inout}
L 7 -120 30 -100 30 {}
T {VSS} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VSS dir=inout}
L 7 -120 50 -100 50 {}
T {INP} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=INP dir=in}
L 7 -120 70 -100 70 {}
T {INN} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=INN dir=in}
L 7 -120 90 -100 90 {}
T {CLK} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=CLK dir=in}
L 7 100 110 120 110 {}
T {OUT} 95 104 0 1 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=OUT dir=out}
T {@symname} -60 145 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
