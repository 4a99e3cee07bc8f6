* one device of each kind, and two levels above them
.subckt leaf a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=3 m=3
XM2 a b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 mult=1 m=1
XR1 a b vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XR2 a b vss sky130_fd_pr__res_high_po W=1.41 L=2 mult=2 m=2
XC1 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=5 MF=2 m=2
CW1 a vss 5f m=1
.ends leaf

.subckt pair a b vdd vss
x1 a b vdd vss leaf
x2 b a vdd vss leaf m=2
.ends pair

.subckt sopquint_analog a b vdd vss
x1 a b vdd vss pair m=3
x2 a b vdd vss leaf
.ends sopquint_analog
