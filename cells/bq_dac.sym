v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
P 4 5 -60 -20 60 -20 60 340 -60 340 -60 -20 {}
B 5 77.5 -2.5 82.5 2.5 {name=VDD dir=inout}
L 4 60 0 80 0 {}
T {VDD} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
L 4 60 20 80 20 {}
T {VSS} 55 14 0 1 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=IBIAS dir=in}
L 4 -80 40 -60 40 {}
T {IBIAS} -55 34 0 0 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=IOUT dir=out}
L 4 60 60 80 60 {}
T {IOUT} 55 54 0 1 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=IFSF dir=in}
L 4 -80 80 -60 80 {}
T {IFSF} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=D0 dir=in}
L 4 -80 100 -60 100 {}
T {D0} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=D1 dir=in}
L 4 -80 120 -60 120 {}
T {D1} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=D2 dir=in}
L 4 -80 140 -60 140 {}
T {D2} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=D3 dir=in}
L 4 -80 160 -60 160 {}
T {D3} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=D4 dir=in}
L 4 -80 180 -60 180 {}
T {D4} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=HALF dir=in}
L 4 -80 200 -60 200 {}
T {HALF} -55 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=D0_B dir=in}
L 4 -80 220 -60 220 {}
T {D0_B} -55 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=D1_B dir=in}
L 4 -80 240 -60 240 {}
T {D1_B} -55 234 0 0 0.2 0.2 {}
B 5 -82.5 257.5 -77.5 262.5 {name=D2_B dir=in}
L 4 -80 260 -60 260 {}
T {D2_B} -55 254 0 0 0.2 0.2 {}
B 5 -82.5 277.5 -77.5 282.5 {name=D3_B dir=in}
L 4 -80 280 -60 280 {}
T {D3_B} -55 274 0 0 0.2 0.2 {}
B 5 -82.5 297.5 -77.5 302.5 {name=D4_B dir=in}
L 4 -80 300 -60 300 {}
T {D4_B} -55 294 0 0 0.2 0.2 {}
B 5 -82.5 317.5 -77.5 322.5 {name=HALF_B dir=in}
L 4 -80 320 -60 320 {}
T {HALF_B} -55 314 0 0 0.2 0.2 {}
T {@symname} -40 -35 0 0 0.3 0.3 {}
T {@name} -40 -55 0 0 0.2 0.2 {}
