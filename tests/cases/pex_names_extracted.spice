* the same cell as Magic extracts it, with merged fingers
.subckt cell a b vdd vss
X0 vss a a_1_1# vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 M=2
X1 a_2_2# a_1_1# vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5 M=4
X2 a_2_2# a_2_2# vdd vdd sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=1
X3 b a_3_3# sky130_fd_pr__cap_mim_m3_1 l=10 w=10 M=2
X4 a_4_4# b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 a_3_3# a vss vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=1
X6 vss a a_4_4# vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=1
X7 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 M=2
C0 a_1_1# vss 1.5f
C1 a_2_2# a_3_3# 0.2f
.ends
