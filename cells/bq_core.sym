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
P 4 5 -60 -20 60 -20 60 440 -60 440 -60 -20 {}
B 5 77.5 -2.5 82.5 2.5 {name=VDD dir=inout}
L 4 60 0 80 0 {}
T {VDD} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
L 4 60 20 80 20 {}
T {VSS} 55 14 0 1 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VCM dir=in}
L 4 -80 40 -60 40 {}
T {VCM} -55 34 0 0 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=HP dir=inout}
L 4 60 60 80 60 {}
T {HP} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=BP dir=inout}
L 4 60 80 80 80 {}
T {BP} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=LP dir=inout}
L 4 60 100 80 100 {}
T {LP} 55 94 0 1 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=IB dir=in}
L 4 -80 120 -60 120 {}
T {IB} -55 114 0 0 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=RAMP dir=inout}
L 4 60 140 80 140 {}
T {RAMP} 55 134 0 1 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=T1 dir=in}
L 4 -80 160 -60 160 {}
T {T1} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=T2 dir=in}
L 4 -80 180 -60 180 {}
T {T2} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=REP_EN dir=in}
L 4 -80 200 -60 200 {}
T {REP_EN} -55 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=REP_EN_B dir=in}
L 4 -80 220 -60 220 {}
T {REP_EN_B} -55 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=POL dir=in}
L 4 -80 240 -60 240 {}
T {POL} -55 234 0 0 0.2 0.2 {}
B 5 -82.5 257.5 -77.5 262.5 {name=POL_B dir=in}
L 4 -80 260 -60 260 {}
T {POL_B} -55 254 0 0 0.2 0.2 {}
B 5 -82.5 277.5 -77.5 282.5 {name=SWAP dir=in}
L 4 -80 280 -60 280 {}
T {SWAP} -55 274 0 0 0.2 0.2 {}
B 5 -82.5 297.5 -77.5 302.5 {name=SWAP_B dir=in}
L 4 -80 300 -60 300 {}
T {SWAP_B} -55 294 0 0 0.2 0.2 {}
B 5 -82.5 317.5 -77.5 322.5 {name=CHOP dir=in}
L 4 -80 320 -60 320 {}
T {CHOP} -55 314 0 0 0.2 0.2 {}
B 5 -82.5 337.5 -77.5 342.5 {name=CHOP_B dir=in}
L 4 -80 340 -60 340 {}
T {CHOP_B} -55 334 0 0 0.2 0.2 {}
B 5 -82.5 357.5 -77.5 362.5 {name=STEP dir=in}
L 4 -80 360 -60 360 {}
T {STEP} -55 354 0 0 0.2 0.2 {}
B 5 -82.5 377.5 -77.5 382.5 {name=STEP_B dir=in}
L 4 -80 380 -60 380 {}
T {STEP_B} -55 374 0 0 0.2 0.2 {}
B 5 -82.5 397.5 -77.5 402.5 {name=RST dir=in}
L 4 -80 400 -60 400 {}
T {RST} -55 394 0 0 0.2 0.2 {}
B 5 -82.5 417.5 -77.5 422.5 {name=RST_B dir=in}
L 4 -80 420 -60 420 {}
T {RST_B} -55 414 0 0 0.2 0.2 {}
T {@symname} -40 -35 0 0 0.3 0.3 {}
T {@name} -40 -55 0 0 0.2 0.2 {}
