* stand-in for an extracted multiplier core: devices renumbered, the ILO pair in two fingers a side
.subckt ilfm inp inn tankp tankn trim0 trim1 trim2 en nbias vdd vss
X0 tankp inp pg_tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 tankp tankn ilo_source vss sky130_fd_pr__nfet_01v8 w=5 l=0.25
X2 ilo_source tankn tankp vss sky130_fd_pr__nfet_01v8 w=5 l=0.25
X3 tankn tankp ilo_source vss
+ sky130_fd_pr__nfet_01v8 w=5 l=0.25
X4 tankn tankp ilo_source vss sky130_fd_pr__nfet_01v8 w=5 l=0.25
X5 bank_p0 trim0 bank_n0 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
C0 tankp vss 1.2f
.ends
