* a transistor whose m and mult differ
.subckt leaf a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 mult=2 m=3
.ends leaf
