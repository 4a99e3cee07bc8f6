* a kit varactor, which has no area rule
.subckt leaf a b vdd vss
XV1 a b vss sky130_fd_pr__cap_var_lvt W=5 L=0.5 VM=1
.ends leaf
