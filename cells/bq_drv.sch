v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bq_drv: control buffer with true and complement outputs} 0 -420 0 0 0.35 0.35 {}
C {iopin.sym} 40 -360 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -330 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 -300 0 0 {name=p3 lab=IN}
C {opin.sym} 140 -270 0 0 {name=p4 lab=OUT}
C {opin.sym} 140 -240 0 0 {name=p5 lab=OUT_B}
C {sky130_fd_pr/pfet_01v8.sym} 100 -180 0 0 {name=M1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 -210 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -180 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 120 -150 0 1 {name=l3 lab=IN_B}
C {lab_pin.sym} 120 -180 0 1 {name=l4 lab=VDD}
T {0.84/0.15: smallest 2:1 inverter keeps the IN load near 2 fF} 190 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -40 0 0 {name=M2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 -70 0 1 {name=l5 lab=IN_B}
C {lab_pin.sym} 80 -40 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 120 -10 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 -40 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -180 0 0 {name=M3
L=0.15
W=3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -210 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 480 -180 0 0 {name=l10 lab=IN_B}
C {lab_pin.sym} 520 -150 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 520 -180 0 1 {name=l12 lab=VDD}
T {3/0.15: rises in about 1 ns into 200 fF at ss 1.62 V 0 C} 590 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -40 0 0 {name=M4
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -70 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 480 -40 0 0 {name=l14 lab=IN_B}
C {lab_pin.sym} 520 -10 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 520 -40 0 1 {name=l16 lab=VSS}
T {1.5/0.15: falls as fast as M3 rises} 590 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 160 0 0 {name=M5
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 130 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 80 160 0 0 {name=l18 lab=IN_B}
C {lab_pin.sym} 120 190 0 1 {name=l19 lab=IN_D}
C {lab_pin.sym} 120 160 0 1 {name=l20 lab=VDD}
T {0.84/0.15: extra inversion for OUT_B, light load on IN_B} 190 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=M6
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 270 0 1 {name=l21 lab=IN_D}
C {lab_pin.sym} 80 300 0 0 {name=l22 lab=IN_B}
C {lab_pin.sym} 120 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 120 300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 160 0 0 {name=M7
L=0.15
W=3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 130 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 480 160 0 0 {name=l26 lab=IN_D}
C {lab_pin.sym} 520 190 0 1 {name=l27 lab=OUT_B}
C {lab_pin.sym} 520 160 0 1 {name=l28 lab=VDD}
T {3/0.15: same drive as M3} 590 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M8
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 270 0 1 {name=l29 lab=OUT_B}
C {lab_pin.sym} 480 300 0 0 {name=l30 lab=IN_D}
C {lab_pin.sym} 520 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 520 300 0 1 {name=l32 lab=VSS}
T {1.5/0.15: same drive as M4} 590 280 0 0 0.15 0.15 {}
C {capa.sym} 900 -120 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 -150 0 0 {name=l33 lab=IN_B}
C {lab_pin.sym} 900 -90 0 0 {name=l34 lab=VSS}
T {wire load: local net, 2 fF} 920 -130 0 0 0.15 0.15 {}
C {capa.sym} 900 20 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 -10 0 0 {name=l35 lab=IN_D}
C {lab_pin.sym} 900 50 0 0 {name=l36 lab=VSS}
T {wire load: local net, 2 fF} 920 10 0 0 0.15 0.15 {}
C {capa.sym} 900 160 0 0 {name=C3 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 130 0 0 {name=l37 lab=OUT}
C {lab_pin.sym} 900 190 0 0 {name=l38 lab=VSS}
T {wire load: output stub to the cell edge, 5 fF} 920 150 0 0 0.15 0.15 {}
C {capa.sym} 900 300 0 0 {name=C4 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 270 0 0 {name=l39 lab=OUT_B}
C {lab_pin.sym} 900 330 0 0 {name=l40 lab=VSS}
T {wire load: output stub to the cell edge, 5 fF} 920 290 0 0 0.15 0.15 {}
