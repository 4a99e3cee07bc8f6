* a subcircuit cut off before its end
.subckt leaf a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 mult=1 m=1
