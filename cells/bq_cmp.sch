v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bq_cmp: StrongARM latch with NAND set-reset output latch} 0 -620 0 0 0.35 0.35 {}
C {iopin.sym} 40 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -530 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 -500 0 0 {name=p3 lab=INP}
C {ipin.sym} 40 -470 0 0 {name=p4 lab=INN}
C {ipin.sym} 40 -440 0 0 {name=p5 lab=CLK}
C {opin.sym} 40 -410 0 0 {name=p6 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M1
L=2
W=24
nf=4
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
C {lab_pin.sym} 320 170 0 1 {name=l1 lab=DP}
C {lab_pin.sym} 280 200 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 320 230 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 320 200 0 1 {name=l4 lab=VSS}
T {24/2: W*L = 48 um2 gives 0.7 mV pair offset sigma; standard Vt for the lower mismatch constant} 390 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M2
L=2
W=24
nf=4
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
C {lab_pin.sym} 720 170 0 1 {name=l5 lab=DN}
C {lab_pin.sym} 680 200 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 720 230 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 720 200 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=M3
L=0.15
W=4
nf=2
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
C {lab_pin.sym} 520 370 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 480 400 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 520 430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 520 400 0 1 {name=l12 lab=VSS}
T {4/0.15: tail falls in well under 1 ns, so the pair sees the full input common mode} 590 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M4
L=1
W=4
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
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=XP}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=XN}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=DP}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VSS}
T {4/1: latch pairs long enough that their offset, divided by the pair gain, stays under the pair's own} 390 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M5
L=1
W=4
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
C {lab_pin.sym} 720 -30 0 1 {name=l17 lab=XN}
C {lab_pin.sym} 680 0 0 0 {name=l18 lab=XP}
C {lab_pin.sym} 720 30 0 1 {name=l19 lab=DN}
C {lab_pin.sym} 720 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M6
L=1
W=4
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
C {lab_pin.sym} 320 -230 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l22 lab=XN}
C {lab_pin.sym} 320 -170 0 1 {name=l23 lab=XP}
C {lab_pin.sym} 320 -200 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=M7
L=1
W=4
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
C {lab_pin.sym} 720 -230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 680 -200 0 0 {name=l26 lab=XP}
C {lab_pin.sym} 720 -170 0 1 {name=l27 lab=XN}
C {lab_pin.sym} 720 -200 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 400 0 0 {name=C12 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 370 0 1 {name=l29 lab=DP}
C {lab_pin.sym} 100 430 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=C13 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 1 {name=l31 lab=DN}
C {lab_pin.sym} 900 430 0 1 {name=l32 lab=VSS}
T {C12, C13 4 x 4 um MIM (about 35 fF): lengthen the integration phase so that the} 100 470 0 0 0.15 0.15 {}
T {pair's noise stays near 0.2 mV rms; a MIM matches to 0.1%, a MOS capacitor would not} 100 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M8
L=0.15
W=1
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
C {lab_pin.sym} 120 -230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 80 -200 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 120 -170 0 1 {name=l35 lab=XP}
C {lab_pin.sym} 120 -200 0 1 {name=l36 lab=VDD}
T {1/0.15: precharge within 50 ns at ss; small to keep CLK load and kickback low} 190 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M9
L=0.15
W=1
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
C {lab_pin.sym} 920 -230 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 880 -200 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 920 -170 0 1 {name=l39 lab=XN}
C {lab_pin.sym} 920 -200 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M10
L=0.15
W=1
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
C {lab_pin.sym} 120 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 120 30 0 1 {name=l43 lab=DP}
C {lab_pin.sym} 120 0 0 1 {name=l44 lab=VDD}
T {1/0.15: resets DP and DN so no decision is remembered} 190 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M11
L=0.15
W=1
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
C {lab_pin.sym} 920 -30 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l46 lab=CLK}
C {lab_pin.sym} 920 30 0 1 {name=l47 lab=DN}
C {lab_pin.sym} 920 0 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M12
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
C {lab_pin.sym} 1220 -230 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l50 lab=XP}
C {lab_pin.sym} 1220 -170 0 1 {name=l51 lab=SP}
C {lab_pin.sym} 1220 -200 0 1 {name=l52 lab=VDD}
T {0.84/0.15 and 0.42/0.15: equal, state-independent loads on XP and XN} 1290 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M13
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
C {lab_pin.sym} 1220 -30 0 1 {name=l53 lab=SP}
C {lab_pin.sym} 1180 0 0 0 {name=l54 lab=XP}
C {lab_pin.sym} 1220 30 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=M14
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
C {lab_pin.sym} 1520 -230 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1480 -200 0 0 {name=l58 lab=XN}
C {lab_pin.sym} 1520 -170 0 1 {name=l59 lab=SN}
C {lab_pin.sym} 1520 -200 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M15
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
C {lab_pin.sym} 1520 -30 0 1 {name=l61 lab=SN}
C {lab_pin.sym} 1480 0 0 0 {name=l62 lab=XN}
C {lab_pin.sym} 1520 30 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l64 lab=VSS}
T {Never load XP and XN with the set-reset latch itself: its input capacitance follows the} 1200 -330 0 0 0.15 0.15 {}
T {stored state and gives millivolts of hysteresis.} 1200 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=M16
L=0.15
W=2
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
C {lab_pin.sym} 1820 -330 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1780 -300 0 0 {name=l66 lab=SN}
C {lab_pin.sym} 1820 -270 0 1 {name=l67 lab=NQ}
C {lab_pin.sym} 1820 -300 0 1 {name=l68 lab=VDD}
T {NOR gates, series PMOS 2/0.15} 1890 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -150 0 0 {name=M17
L=0.15
W=2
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
C {lab_pin.sym} 1820 -180 0 1 {name=l69 lab=NQ}
C {lab_pin.sym} 1780 -150 0 0 {name=l70 lab=QB}
C {lab_pin.sym} 1820 -120 0 1 {name=l71 lab=Q}
C {lab_pin.sym} 1820 -150 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M18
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
C {lab_pin.sym} 1820 -30 0 1 {name=l73 lab=Q}
C {lab_pin.sym} 1780 0 0 0 {name=l74 lab=SN}
C {lab_pin.sym} 1820 30 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=M19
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
C {lab_pin.sym} 1820 120 0 1 {name=l77 lab=Q}
C {lab_pin.sym} 1780 150 0 0 {name=l78 lab=QB}
C {lab_pin.sym} 1820 180 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1820 150 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=M20
L=0.15
W=2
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
C {lab_pin.sym} 2120 -330 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 2080 -300 0 0 {name=l82 lab=SP}
C {lab_pin.sym} 2120 -270 0 1 {name=l83 lab=NQB}
C {lab_pin.sym} 2120 -300 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -150 0 0 {name=M21
L=0.15
W=2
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
C {lab_pin.sym} 2120 -180 0 1 {name=l85 lab=NQB}
C {lab_pin.sym} 2080 -150 0 0 {name=l86 lab=Q}
C {lab_pin.sym} 2120 -120 0 1 {name=l87 lab=QB}
C {lab_pin.sym} 2120 -150 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M22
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
C {lab_pin.sym} 2120 -30 0 1 {name=l89 lab=QB}
C {lab_pin.sym} 2080 0 0 0 {name=l90 lab=SP}
C {lab_pin.sym} 2120 30 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 150 0 0 {name=M23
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
C {lab_pin.sym} 2120 120 0 1 {name=l93 lab=QB}
C {lab_pin.sym} 2080 150 0 0 {name=l94 lab=Q}
C {lab_pin.sym} 2120 180 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2120 150 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=M24
L=0.15
W=2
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
C {lab_pin.sym} 2420 -230 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 2380 -200 0 0 {name=l98 lab=QB}
C {lab_pin.sym} 2420 -170 0 1 {name=l99 lab=OUT}
C {lab_pin.sym} 2420 -200 0 1 {name=l100 lab=VDD}
T {2/0.15: drives the logic input and 20 fF of wire in under 1 ns} 2490 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M25
L=0.15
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
C {lab_pin.sym} 2420 -30 0 1 {name=l101 lab=OUT}
C {lab_pin.sym} 2380 0 0 0 {name=l102 lab=QB}
C {lab_pin.sym} 2420 30 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l104 lab=VSS}
C {capa.sym} 2800 -400 0 0 {name=C1 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 -430 0 0 {name=l105 lab=DP}
C {lab_pin.sym} 2800 -370 0 0 {name=l106 lab=VSS}
T {wire load: inside the latch, 3 fF, same on DN} 2820 -410 0 0 0.15 0.15 {}
C {capa.sym} 2800 -300 0 0 {name=C2 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 -330 0 0 {name=l107 lab=DN}
C {lab_pin.sym} 2800 -270 0 0 {name=l108 lab=VSS}
T {wire load: 3 fF} 2820 -310 0 0 0.15 0.15 {}
C {capa.sym} 2800 -200 0 0 {name=C3 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 -230 0 0 {name=l109 lab=XP}
C {lab_pin.sym} 2800 -170 0 0 {name=l110 lab=VSS}
T {wire load: latch to inverter, 3 fF, same on XN} 2820 -210 0 0 0.15 0.15 {}
C {capa.sym} 2800 -100 0 0 {name=C4 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 -130 0 0 {name=l111 lab=XN}
C {lab_pin.sym} 2800 -70 0 0 {name=l112 lab=VSS}
T {wire load: 3 fF} 2820 -110 0 0 0.15 0.15 {}
C {capa.sym} 2800 0 0 0 {name=C5 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 -30 0 0 {name=l113 lab=TAIL}
C {lab_pin.sym} 2800 30 0 0 {name=l114 lab=VSS}
T {wire load: 2 fF} 2820 -10 0 0 0.15 0.15 {}
C {capa.sym} 2800 100 0 0 {name=C6 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 70 0 0 {name=l115 lab=CLK}
C {lab_pin.sym} 2800 130 0 0 {name=l116 lab=VSS}
T {wire load: clock spine over the pair, 10 fF} 2820 90 0 0 0.15 0.15 {}
C {capa.sym} 2800 200 0 0 {name=C7 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 170 0 0 {name=l117 lab=OUT}
C {lab_pin.sym} 2800 230 0 0 {name=l118 lab=VSS}
T {wire load: OUT runs to the logic, 20 fF} 2820 190 0 0 0.15 0.15 {}
C {capa.sym} 2800 300 0 0 {name=C8 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 270 0 0 {name=l119 lab=Q}
C {lab_pin.sym} 2800 330 0 0 {name=l120 lab=VSS}
T {wire load: 2 fF} 2820 290 0 0 0.15 0.15 {}
C {capa.sym} 2800 400 0 0 {name=C9 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 370 0 0 {name=l121 lab=QB}
C {lab_pin.sym} 2800 430 0 0 {name=l122 lab=VSS}
T {wire load: 2 fF} 2820 390 0 0 0.15 0.15 {}
C {capa.sym} 2800 500 0 0 {name=C10 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 470 0 0 {name=l123 lab=SP}
C {lab_pin.sym} 2800 530 0 0 {name=l124 lab=VSS}
T {wire load: 2 fF} 2820 490 0 0 0.15 0.15 {}
C {capa.sym} 2800 600 0 0 {name=C11 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 570 0 0 {name=l125 lab=SN}
C {lab_pin.sym} 2800 630 0 0 {name=l126 lab=VSS}
T {wire load: 2 fF} 2820 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=M26
L=0.15
W=1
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
C {lab_pin.sym} 120 370 0 1 {name=l200 lab=VDD}
C {lab_pin.sym} 80 400 0 0 {name=l201 lab=CLK}
C {lab_pin.sym} 120 430 0 1 {name=l202 lab=TAIL}
C {lab_pin.sym} 120 400 0 1 {name=l203 lab=VDD}
T {1/0.15: holds TAIL at VDD while CLK is low, so the pair is off and RAMP and REF see a fixed load} 100 520 0 0 0.15 0.15 {}
T {through the window. A floating tail charges up through the pair for microseconds and drags both} 100 540 0 0 0.15 0.15 {}
T {inputs by up to 0.8 mV, by different amounts in the two polarities.} 100 560 0 0 0.15 0.15 {}
