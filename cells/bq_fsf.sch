v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -670 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -640 0 0 {name=p3 lab=IN}
C {opin.sym} -300 -610 0 0 {name=p4 lab=OUT}
C {ipin.sym} -300 -580 0 0 {name=p5 lab=IB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -500 0 0 {name=MDIO
L=16
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -470 0 1 {name=l6 lab=IB}
C {lab_pin.sym} 180 -500 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 220 -530 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 220 -500 0 1 {name=l9 lab=VDD}
T {MDIO: diode for the 0.5 uA pulled out of IB. W/L = 1/16 lvt runs in strong inversion
(Vov near 0.6 V, gm 1.9 uS), so the mirror adds little noise. Vsg 1.02 V keeps IB at
0.78 V (0.51 V at ss, 1.62 V) for the sink that pulls it.} 60 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -750 0 0 {name=MCF
L=15
W=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -720 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 180 -750 0 0 {name=l11 lab=IB}
C {lab_pin.sym} 220 -780 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 220 -750 0 1 {name=l13 lab=VDD}
T {MCF: mirror gate filter, lvt 15/15 MOS cap (about 1.9 pF, inverted at every corner since
Vsg is above 1 V). With gm(MDIO) it puts a pole near 160 kHz on the mirror gate,
which cuts by more than half the noise power that the 1:4 mirror copies from the current
pulled out of IB. Outside the loop.} 60 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -500 0 0 {name=MSRC1
L=16
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 -470 0 1 {name=l14 lab=X}
C {lab_pin.sym} 680 -500 0 0 {name=l15 lab=IB}
C {lab_pin.sym} 720 -530 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 720 -500 0 1 {name=l17 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -500 0 0 {name=MSRC2
L=16
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 900 -470 0 1 {name=l18 lab=X}
C {lab_pin.sym} 860 -500 0 0 {name=l19 lab=IB}
C {lab_pin.sym} 900 -530 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 900 -500 0 1 {name=l21 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -500 0 0 {name=MSRC3
L=16
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1080 -470 0 1 {name=l22 lab=X}
C {lab_pin.sym} 1040 -500 0 0 {name=l23 lab=IB}
C {lab_pin.sym} 1080 -530 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 1080 -500 0 1 {name=l25 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -500 0 0 {name=MSRC4
L=16
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1260 -470 0 1 {name=l26 lab=X}
C {lab_pin.sym} 1220 -500 0 0 {name=l27 lab=IB}
C {lab_pin.sym} 1260 -530 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 1260 -500 0 1 {name=l29 lab=VDD}
T {MSRC1..4: four copies of MDIO, 4 x 0.5 uA = 2 uA into the input branch. The input branch
current sets gm(MIN) near 41 uS, which puts the output pole (gm / 2 pF) above 3 MHz.
Vsd at least 0.75 V against Vdsat at most 0.57 V at every corner.} 700 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -250 0 0 {name=MIN
L=4
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -280 0 1 {name=l30 lab=X}
C {lab_pin.sym} 180 -250 0 0 {name=l31 lab=IN}
C {lab_pin.sym} 220 -220 0 1 {name=l32 lab=OUT}
C {lab_pin.sym} 220 -250 0 1 {name=l33 lab=OUT}
T {MIN: follower, lvt 20/4 in weak inversion at 2 uA (Vgs 0.45 V, OUT 0.42 to 0.49 V).
Body tied to OUT (own p-well over deep n-well), so the gain is 0.995 and not 1/n = 0.82.
80 um2 of gate for low 1/f noise. Its Cgs is bootstrapped, so IN sees about 9 fF.} 60 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -250 0 0 {name=MFB
L=4
W=1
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
C {lab_pin.sym} 720 -280 0 1 {name=l34 lab=OUT}
C {lab_pin.sym} 680 -250 0 0 {name=l35 lab=X}
C {lab_pin.sym} 720 -220 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 720 -250 0 1 {name=l37 lab=VSS}
T {MFB: shunt feedback, sinks the input branch and the load current. 1/4 in strong inversion
puts X at 0.79 to 0.87 V, so MIN keeps Vds above 0.32 V, while Vdsat (0.31 V at most) stays
under Vds = OUT. Its gm (14 uS) over the compensation cap sets the loop unity gain.} 560 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -250 0 0 {name=CC1 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -280 0 0 {name=l38 lab=X}
C {lab_pin.sym} 1200 -220 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -250 0 0 {name=CC2 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -280 0 0 {name=l40 lab=X}
C {lab_pin.sym} 1400 -220 0 0 {name=l41 lab=VSS}
T {CC1, CC2: compensation, 2 x 0.74 pF MIM from X to VSS (dominant pole at X).
Loop unity gain 1.2 to 1.5 MHz with 59 to 68 deg margin into 2 pF. Bottom plate (c0) on VSS.} 1120 -180 0 0 0.2 0.2 {}
C {capa.sym} 200 50 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 20 0 0 {name=l42 lab=X}
C {lab_pin.sym} 200 80 0 0 {name=l43 lab=VSS}
T {wire load: X, short net between MIN, MFB, MSRC and the MIM caps} 230 40 0 0 0.2 0.2 {}
C {capa.sym} 200 200 0 0 {name=CW2 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 170 0 0 {name=l44 lab=IB}
C {lab_pin.sym} 200 230 0 0 {name=l45 lab=VSS}
T {wire load: IB, runs from the current DAC across the block} 230 190 0 0 0.2 0.2 {}
C {capa.sym} 800 50 0 0 {name=CW3 m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 20 0 0 {name=l46 lab=OUT}
C {lab_pin.sym} 800 80 0 0 {name=l47 lab=VSS}
T {wire load: OUT to the ADC edge, plus the MIN p-well to deep n-well junction} 830 40 0 0 0.2 0.2 {}
C {capa.sym} 800 200 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 170 0 0 {name=l48 lab=IN}
C {lab_pin.sym} 800 230 0 0 {name=l49 lab=VSS}
T {wire load: IN inside the cell (the LP route outside belongs to the top level)} 830 190 0 0 0.2 0.2 {}
