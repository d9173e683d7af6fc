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
L 4 -100 300 100 300 {}
L 4 -100 -20 -100 300 {}
L 4 100 -20 100 300 {}
L 7 -120 10 -100 10 {}
T {VDD} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VDD dir=inout}
L 7 -120 30 -100 30 {}
T {VSS} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VSS dir=inout}
L 7 -120 50 -100 50 {}
T {VCM} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=VCM dir=inout}
L 7 100 70 120 70 {}
T {T1} 95 64 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=T1 dir=out}
L 7 100 90 120 90 {}
T {T2} 95 84 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=T2 dir=out}
L 7 -120 110 -100 110 {}
T {REF} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=REF dir=inout}
L 7 -120 130 -100 130 {}
T {EN} -95 124 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=EN dir=in}
L 7 -120 150 -100 150 {}
T {EN_B} -95 144 0 0 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=EN_B dir=in}
L 7 -120 170 -100 170 {}
T {POL} -95 164 0 0 0.2 0.2 {}
B 5 -122.5 167.5 -117.5 172.5 {name=POL dir=in}
L 7 -120 190 -100 190 {}
T {POL_B} -95 184 0 0 0.2 0.2 {}
B 5 -122.5 187.5 -117.5 192.5 {name=POL_B dir=in}
L 7 -120 210 -100 210 {}
T {SMP} -95 204 0 0 0.2 0.2 {}
B 5 -122.5 207.5 -117.5 212.5 {name=SMP dir=in}
L 7 -120 230 -100 230 {}
T {SMP_B} -95 224 0 0 0.2 0.2 {}
B 5 -122.5 227.5 -117.5 232.5 {name=SMP_B dir=in}
L 7 -120 250 -100 250 {}
T {STEP} -95 244 0 0 0.2 0.2 {}
B 5 -122.5 247.5 -117.5 252.5 {name=STEP dir=in}
L 7 -120 270 -100 270 {}
T {STEP_B} -95 264 0 0 0.2 0.2 {}
B 5 -122.5 267.5 -117.5 272.5 {name=STEP_B dir=in}
T {@symname} -60 305 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
