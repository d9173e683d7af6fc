v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bq_ladder: calibration step reference and REF sampling switches} 0 -620 0 0 0.35 0.35 {}
C {iopin.sym} 40 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -530 0 0 {name=p2 lab=VSS}
C {iopin.sym} 40 -500 0 0 {name=p3 lab=VCM}
C {opin.sym} 40 -470 0 0 {name=p4 lab=T1}
C {opin.sym} 40 -440 0 0 {name=p5 lab=T2}
C {iopin.sym} 40 -410 0 0 {name=p6 lab=REF}
C {ipin.sym} 40 -380 0 0 {name=p7 lab=EN}
C {ipin.sym} 40 -350 0 0 {name=p8 lab=EN_B}
C {ipin.sym} 40 -320 0 0 {name=p9 lab=POL}
C {ipin.sym} 40 -290 0 0 {name=p10 lab=POL_B}
C {ipin.sym} 40 -260 0 0 {name=p11 lab=SMP}
C {ipin.sym} 40 -230 0 0 {name=p12 lab=SMP_B}
C {ipin.sym} 40 -200 0 0 {name=p13 lab=STEP}
C {ipin.sym} 40 -170 0 0 {name=p14 lab=STEP_B}
T {Units R1 to R44: one geometry, every unit drawn the same way round ,} 400 -620 0 0 0.20 0.20 {}
T {so (VCM - T2)/(VCM - TAP) = 44/35 at every corner. 5.73 x 2 um: about 185 Ohm, 11 um2 for matching.} 400 -590 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 400 -450 0 0 {name=R1
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -480 0 1 {name=l1 lab=VCM}
C {lab_pin.sym} 400 -420 0 1 {name=l2 lab=U1}
C {lab_pin.sym} 380 -450 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 -450 0 0 {name=R2
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 -480 0 1 {name=l4 lab=U1}
C {lab_pin.sym} 560 -420 0 1 {name=l5 lab=U2}
C {lab_pin.sym} 540 -450 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 -450 0 0 {name=R3
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 -480 0 1 {name=l7 lab=U2}
C {lab_pin.sym} 720 -420 0 1 {name=l8 lab=U3}
C {lab_pin.sym} 700 -450 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 880 -450 0 0 {name=R4
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 880 -480 0 1 {name=l10 lab=U3}
C {lab_pin.sym} 880 -420 0 1 {name=l11 lab=U4}
C {lab_pin.sym} 860 -450 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 -450 0 0 {name=R5
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 -480 0 1 {name=l13 lab=U4}
C {lab_pin.sym} 1040 -420 0 1 {name=l14 lab=U5}
C {lab_pin.sym} 1020 -450 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -450 0 0 {name=R6
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -480 0 1 {name=l16 lab=U5}
C {lab_pin.sym} 1200 -420 0 1 {name=l17 lab=U6}
C {lab_pin.sym} 1180 -450 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1360 -450 0 0 {name=R7
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1360 -480 0 1 {name=l19 lab=U6}
C {lab_pin.sym} 1360 -420 0 1 {name=l20 lab=U7}
C {lab_pin.sym} 1340 -450 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1520 -450 0 0 {name=R8
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1520 -480 0 1 {name=l22 lab=U7}
C {lab_pin.sym} 1520 -420 0 1 {name=l23 lab=U8}
C {lab_pin.sym} 1500 -450 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 -450 0 0 {name=R9
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1680 -480 0 1 {name=l25 lab=U8}
C {lab_pin.sym} 1680 -420 0 1 {name=l26 lab=U9}
C {lab_pin.sym} 1660 -450 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1840 -450 0 0 {name=R10
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1840 -480 0 1 {name=l28 lab=U9}
C {lab_pin.sym} 1840 -420 0 1 {name=l29 lab=U10}
C {lab_pin.sym} 1820 -450 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 -450 0 0 {name=R11
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 -480 0 1 {name=l31 lab=U10}
C {lab_pin.sym} 2000 -420 0 1 {name=l32 lab=U11}
C {lab_pin.sym} 1980 -450 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -290 0 0 {name=R12
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -320 0 1 {name=l34 lab=U11}
C {lab_pin.sym} 400 -260 0 1 {name=l35 lab=U12}
C {lab_pin.sym} 380 -290 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 -290 0 0 {name=R13
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 -320 0 1 {name=l37 lab=U12}
C {lab_pin.sym} 560 -260 0 1 {name=l38 lab=U13}
C {lab_pin.sym} 540 -290 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 -290 0 0 {name=R14
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 -320 0 1 {name=l40 lab=U13}
C {lab_pin.sym} 720 -260 0 1 {name=l41 lab=U14}
C {lab_pin.sym} 700 -290 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 880 -290 0 0 {name=R15
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 880 -320 0 1 {name=l43 lab=U14}
C {lab_pin.sym} 880 -260 0 1 {name=l44 lab=U15}
C {lab_pin.sym} 860 -290 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 -290 0 0 {name=R16
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 -320 0 1 {name=l46 lab=U15}
C {lab_pin.sym} 1040 -260 0 1 {name=l47 lab=U16}
C {lab_pin.sym} 1020 -290 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -290 0 0 {name=R17
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -320 0 1 {name=l49 lab=U16}
C {lab_pin.sym} 1200 -260 0 1 {name=l50 lab=U17}
C {lab_pin.sym} 1180 -290 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1360 -290 0 0 {name=R18
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1360 -320 0 1 {name=l52 lab=U17}
C {lab_pin.sym} 1360 -260 0 1 {name=l53 lab=U18}
C {lab_pin.sym} 1340 -290 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1520 -290 0 0 {name=R19
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1520 -320 0 1 {name=l55 lab=U18}
C {lab_pin.sym} 1520 -260 0 1 {name=l56 lab=U19}
C {lab_pin.sym} 1500 -290 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 -290 0 0 {name=R20
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1680 -320 0 1 {name=l58 lab=U19}
C {lab_pin.sym} 1680 -260 0 1 {name=l59 lab=U20}
C {lab_pin.sym} 1660 -290 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1840 -290 0 0 {name=R21
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1840 -320 0 1 {name=l61 lab=U20}
C {lab_pin.sym} 1840 -260 0 1 {name=l62 lab=U21}
C {lab_pin.sym} 1820 -290 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 -290 0 0 {name=R22
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 -320 0 1 {name=l64 lab=U21}
C {lab_pin.sym} 2000 -260 0 1 {name=l65 lab=U22}
C {lab_pin.sym} 1980 -290 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -130 0 0 {name=R23
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -160 0 1 {name=l67 lab=U22}
C {lab_pin.sym} 400 -100 0 1 {name=l68 lab=U23}
C {lab_pin.sym} 380 -130 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 -130 0 0 {name=R24
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 -160 0 1 {name=l70 lab=U23}
C {lab_pin.sym} 560 -100 0 1 {name=l71 lab=U24}
C {lab_pin.sym} 540 -130 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 -130 0 0 {name=R25
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 -160 0 1 {name=l73 lab=U24}
C {lab_pin.sym} 720 -100 0 1 {name=l74 lab=U25}
C {lab_pin.sym} 700 -130 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 880 -130 0 0 {name=R26
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 880 -160 0 1 {name=l76 lab=U25}
C {lab_pin.sym} 880 -100 0 1 {name=l77 lab=U26}
C {lab_pin.sym} 860 -130 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 -130 0 0 {name=R27
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 -160 0 1 {name=l79 lab=U26}
C {lab_pin.sym} 1040 -100 0 1 {name=l80 lab=U27}
C {lab_pin.sym} 1020 -130 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -130 0 0 {name=R28
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -160 0 1 {name=l82 lab=U27}
C {lab_pin.sym} 1200 -100 0 1 {name=l83 lab=U28}
C {lab_pin.sym} 1180 -130 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1360 -130 0 0 {name=R29
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1360 -160 0 1 {name=l85 lab=U28}
C {lab_pin.sym} 1360 -100 0 1 {name=l86 lab=U29}
C {lab_pin.sym} 1340 -130 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1520 -130 0 0 {name=R30
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1520 -160 0 1 {name=l88 lab=U29}
C {lab_pin.sym} 1520 -100 0 1 {name=l89 lab=U30}
C {lab_pin.sym} 1500 -130 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 -130 0 0 {name=R31
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1680 -160 0 1 {name=l91 lab=U30}
C {lab_pin.sym} 1680 -100 0 1 {name=l92 lab=U31}
C {lab_pin.sym} 1660 -130 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1840 -130 0 0 {name=R32
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1840 -160 0 1 {name=l94 lab=U31}
C {lab_pin.sym} 1840 -100 0 1 {name=l95 lab=U32}
C {lab_pin.sym} 1820 -130 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 -130 0 0 {name=R33
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 -160 0 1 {name=l97 lab=U32}
C {lab_pin.sym} 2000 -100 0 1 {name=l98 lab=U33}
C {lab_pin.sym} 1980 -130 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 30 0 0 {name=R34
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 0 0 1 {name=l100 lab=U33}
C {lab_pin.sym} 400 60 0 1 {name=l101 lab=U34}
C {lab_pin.sym} 380 30 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 30 0 0 {name=R35
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 0 0 1 {name=l103 lab=U34}
C {lab_pin.sym} 560 60 0 1 {name=l104 lab=TAP}
C {lab_pin.sym} 540 30 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 30 0 0 {name=R36
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 0 0 1 {name=l106 lab=TAP}
C {lab_pin.sym} 720 60 0 1 {name=l107 lab=U36}
C {lab_pin.sym} 700 30 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 880 30 0 0 {name=R37
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 880 0 0 1 {name=l109 lab=U36}
C {lab_pin.sym} 880 60 0 1 {name=l110 lab=U37}
C {lab_pin.sym} 860 30 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 30 0 0 {name=R38
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 0 0 1 {name=l112 lab=U37}
C {lab_pin.sym} 1040 60 0 1 {name=l113 lab=U38}
C {lab_pin.sym} 1020 30 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 30 0 0 {name=R39
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 0 0 1 {name=l115 lab=U38}
C {lab_pin.sym} 1200 60 0 1 {name=l116 lab=U39}
C {lab_pin.sym} 1180 30 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1360 30 0 0 {name=R40
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1360 0 0 1 {name=l118 lab=U39}
C {lab_pin.sym} 1360 60 0 1 {name=l119 lab=U40}
C {lab_pin.sym} 1340 30 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1520 30 0 0 {name=R41
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1520 0 0 1 {name=l121 lab=U40}
C {lab_pin.sym} 1520 60 0 1 {name=l122 lab=U41}
C {lab_pin.sym} 1500 30 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 30 0 0 {name=R42
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1680 0 0 1 {name=l124 lab=U41}
C {lab_pin.sym} 1680 60 0 1 {name=l125 lab=U42}
C {lab_pin.sym} 1660 30 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1840 30 0 0 {name=R43
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1840 0 0 1 {name=l127 lab=U42}
C {lab_pin.sym} 1840 60 0 1 {name=l128 lab=U43}
C {lab_pin.sym} 1820 30 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 30 0 0 {name=R44
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 0 0 1 {name=l130 lab=U43}
C {lab_pin.sym} 2000 60 0 1 {name=l131 lab=T2}
C {lab_pin.sym} 1980 30 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R45
W=0.69
L=65
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 270 0 1 {name=l133 lab=T2}
C {lab_pin.sym} 400 330 0 1 {name=l134 lab=S1}
C {lab_pin.sym} 380 300 0 0 {name=l135 lab=VSS}
T {0.69 x 65: sets about 3.5 uA} 460 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 560 300 0 0 {name=R46
W=0.69
L=65
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 270 0 1 {name=l136 lab=S1}
C {lab_pin.sym} 560 330 0 1 {name=l137 lab=S2}
C {lab_pin.sym} 540 300 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 300 0 0 {name=R47
W=0.69
L=65
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 270 0 1 {name=l139 lab=S2}
C {lab_pin.sym} 720 330 0 1 {name=l140 lab=S3}
C {lab_pin.sym} 700 300 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 880 300 0 0 {name=R48
W=0.69
L=65
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 880 270 0 1 {name=l142 lab=S3}
C {lab_pin.sym} 880 330 0 1 {name=l143 lab=S4}
C {lab_pin.sym} 860 300 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 300 0 0 {name=R49
W=0.69
L=65
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 270 0 1 {name=l145 lab=S4}
C {lab_pin.sym} 1040 330 0 1 {name=l146 lab=S5}
C {lab_pin.sym} 1020 300 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=R50
W=0.69
L=65
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 270 0 1 {name=l148 lab=S5}
C {lab_pin.sym} 1200 330 0 1 {name=l149 lab=S6}
C {lab_pin.sym} 1180 300 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1360 300 0 0 {name=R51
W=0.69
L=65
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1360 270 0 1 {name=l151 lab=S6}
C {lab_pin.sym} 1360 330 0 1 {name=l152 lab=S7}
C {lab_pin.sym} 1340 300 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1520 300 0 0 {name=R52
W=0.69
L=65
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1520 270 0 1 {name=l154 lab=S7}
C {lab_pin.sym} 1520 330 0 1 {name=l155 lab=BOT}
C {lab_pin.sym} 1500 300 0 0 {name=l156 lab=VSS}
T {R45 to R52 set Vs = 35/1400 of VCM, about 22.5 mV; head/body corners track the units within 1%} 400 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M1
L=0.5
W=2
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
C {lab_pin.sym} 1820 270 0 1 {name=l157 lab=BOT}
C {lab_pin.sym} 1780 300 0 0 {name=l158 lab=EN}
C {lab_pin.sym} 1820 330 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1820 300 0 1 {name=l160 lab=VSS}
T {2/0.5: under 500 Ohm against 250 kOhm, so Vs moves under 0.2% with corners} 1890 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 560 0 0 {name=M2
L=0.5
W=8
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
C {lab_pin.sym} 420 530 0 1 {name=l161 lab=VCM}
C {lab_pin.sym} 380 560 0 0 {name=l162 lab=POL_B}
C {lab_pin.sym} 420 590 0 1 {name=l163 lab=SEL}
C {lab_pin.sym} 420 560 0 1 {name=l164 lab=VSS}
T {lvt 8/0.5 and 8/0.35, the same as the core's ramp level select (MRT, MRV), so SEL and RS look alike to the sample switches} 490 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 700 0 0 {name=M3
L=0.35
W=8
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
C {lab_pin.sym} 420 670 0 1 {name=l165 lab=SEL}
C {lab_pin.sym} 380 700 0 0 {name=l166 lab=POL}
C {lab_pin.sym} 420 730 0 1 {name=l167 lab=VCM}
C {lab_pin.sym} 420 700 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 560 0 0 {name=M4
L=0.5
W=8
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
C {lab_pin.sym} 920 530 0 1 {name=l169 lab=T2}
C {lab_pin.sym} 880 560 0 0 {name=l170 lab=POL}
C {lab_pin.sym} 920 590 0 1 {name=l171 lab=SEL}
C {lab_pin.sym} 920 560 0 1 {name=l172 lab=VSS}
T {same as M2, M3: T2 tap for polarity B} 990 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 700 0 0 {name=M5
L=0.35
W=8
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
C {lab_pin.sym} 920 670 0 1 {name=l173 lab=SEL}
C {lab_pin.sym} 880 700 0 0 {name=l174 lab=POL_B}
C {lab_pin.sym} 920 730 0 1 {name=l175 lab=T2}
C {lab_pin.sym} 920 700 0 1 {name=l176 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 560 0 0 {name=M6
L=0.5
W=2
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
C {lab_pin.sym} 1420 530 0 1 {name=l177 lab=SEL}
C {lab_pin.sym} 1380 560 0 0 {name=l178 lab=SMP}
C {lab_pin.sym} 1420 590 0 1 {name=l179 lab=REF}
C {lab_pin.sym} 1420 560 0 1 {name=l180 lab=VSS}
T {lvt 2/0.5 and 2/0.35, the same devices as the ramp reset switch (MRS) on the same SMP drive: in A REF takes its charge at VCM and RAMP at T2,} 1490 520 0 0 0.15 0.15 {}
T {in B the other way round, so the two injections cancel at the comparator in both polarities. Never resize one without the other.} 1490 540 0 0 0.15 0.15 {}
T {Cref settles with tau under 100 ns through T2 and two gates.} 1490 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 700 0 0 {name=M7
L=0.35
W=2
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
C {lab_pin.sym} 1420 670 0 1 {name=l181 lab=REF}
C {lab_pin.sym} 1380 700 0 0 {name=l182 lab=SMP_B}
C {lab_pin.sym} 1420 730 0 1 {name=l183 lab=SEL}
C {lab_pin.sym} 1420 700 0 1 {name=l184 lab=VDD}
C {capa.sym} 1900 500 0 0 {name=C1 m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 470 0 0 {name=l185 lab=T1}
C {lab_pin.sym} 1900 530 0 0 {name=l186 lab=VSS}
T {wire load: T1 runs to the replica, 30 fF} 1920 490 0 0 0.15 0.15 {}
C {capa.sym} 1900 600 0 0 {name=C2 m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 570 0 0 {name=l187 lab=T2}
C {lab_pin.sym} 1900 630 0 0 {name=l188 lab=VSS}
T {wire load: T2 runs to the replica reset switch, 30 fF} 1920 590 0 0 0.15 0.15 {}
C {capa.sym} 1900 700 0 0 {name=C3 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 670 0 0 {name=l189 lab=REF}
C {lab_pin.sym} 1900 730 0 0 {name=l190 lab=VSS}
T {wire load: REF runs to Cref and the comparator, 20 fF} 1920 690 0 0 0.15 0.15 {}
C {capa.sym} 1900 800 0 0 {name=C4 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 770 0 0 {name=l191 lab=SEL}
C {lab_pin.sym} 1900 830 0 0 {name=l192 lab=VSS}
T {wire load: between switches, 5 fF} 1920 790 0 0 0.15 0.15 {}
C {capa.sym} 1900 900 0 0 {name=C5 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 870 0 0 {name=l193 lab=BOT}
C {lab_pin.sym} 1900 930 0 0 {name=l194 lab=VSS}
T {wire load: string to switch, 10 fF} 1920 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 900 0 0 {name=M8
L=0.5
W=2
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
C {lab_pin.sym} 420 870 0 1 {name=lM8d lab=TAP}
C {lab_pin.sym} 380 900 0 0 {name=lM8g lab=STEP}
C {lab_pin.sym} 420 930 0 1 {name=lM8s lab=T1}
C {lab_pin.sym} 420 900 0 1 {name=lM8b lab=VSS}
T {T1 follows the tap only while STEP is high and sits at VCM otherwise, so the replica integrates} 490 860 0 0 0.15 0.15 {}
T {for exactly the window and the ramp holds for the strobe. 2/0.5 gates: T1 carries only gate load} 490 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1040 0 0 {name=M9
L=0.5
W=2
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
C {lab_pin.sym} 420 1010 0 1 {name=lM9d lab=T1}
C {lab_pin.sym} 380 1040 0 0 {name=lM9g lab=STEP_B}
C {lab_pin.sym} 420 1070 0 1 {name=lM9s lab=TAP}
C {lab_pin.sym} 420 1040 0 1 {name=lM9b lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 900 0 0 {name=M10
L=0.5
W=2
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
C {lab_pin.sym} 920 870 0 1 {name=lM10d lab=VCM}
C {lab_pin.sym} 880 900 0 0 {name=lM10g lab=STEP_B}
C {lab_pin.sym} 920 930 0 1 {name=lM10s lab=T1}
C {lab_pin.sym} 920 900 0 1 {name=lM10b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1040 0 0 {name=M11
L=0.5
W=2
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
C {lab_pin.sym} 920 1010 0 1 {name=lM11d lab=T1}
C {lab_pin.sym} 880 1040 0 0 {name=lM11g lab=STEP}
C {lab_pin.sym} 920 1070 0 1 {name=lM11s lab=VCM}
C {lab_pin.sym} 920 1040 0 1 {name=lM11b lab=VDD}
T {same as M8, M9: T1 to VCM outside the window} 990 1000 0 0 0.15 0.15 {}
