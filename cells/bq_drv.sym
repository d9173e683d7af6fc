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
L 4 -100 120 100 120 {}
L 4 -100 -20 -100 120 {}
L 4 100 -20 100 120 {}
L 7 -120 10 -100 10 {}
T {VDD} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VDD dir=inout}
L 7 -120 30 -100 30 {}
T {VSS} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VSS dir=inout}
L 7 -120 50 -100 50 {}
T {IN} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=IN dir=in}
L 7 100 70 120 70 {}
T {OUT} 95 64 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=OUT dir=out}
L 7 100 90 120 90 {}
T {OUT_B} 95 84 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=OUT_B dir=out}
T {@symname} -60 125 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
