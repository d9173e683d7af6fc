* two small cells and a top level for the area tests
.subckt drawn A B
XM1 A B A A sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1
XR1 A B VSS sky130_fd_pr__res_high_po_0p35 l=100
.ends
.subckt other A B
XM1 A B A A sky130_fd_pr__pfet_01v8_lvt L=1
+ W=4 nf=2
XC1 A B sky130_fd_pr__cap_mim_m3_1 W=10 L=20 MF=1 m=1
.ends
.subckt top A B
x1 A B drawn
x2 A B other
x3 B A other
xc1 A B sky130_fd_pr__cap_mim_m3_1 w=30 l=10
xr1 A B VSS sky130_fd_pr__res_high_po_1p41 l=10
.ends
