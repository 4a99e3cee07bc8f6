* a MIM without its width
.subckt leaf a b vdd vss
XC1 a b sky130_fd_pr__cap_mim_m3_1 L=5 MF=1 m=1
.ends leaf
