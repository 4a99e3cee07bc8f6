* pump ports with a code bit missing
.subckt cp up upb dn dnb icp icp0 icp2 vctrl vdd vss
.ends cp
