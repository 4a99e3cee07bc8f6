** schematic of a small cell in xschem's form
.subckt cell a b vdd vss
XM1 mid a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
XM2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 mult=4 m=4
XM3 out out vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=3 nf=1 mult=1 m=1
XC1 b top sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=2 m=2
XC2 bot b sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XM4 top a vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 mult=1 m=1
XM5 bot a vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 mult=1 m=1
.ends
