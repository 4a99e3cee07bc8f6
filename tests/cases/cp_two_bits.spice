* pump ports, two code bits
.subckt cp up upb dn dnb icp icp0 icp1 vctrl vdd vss
.ends cp
