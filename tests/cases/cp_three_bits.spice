* pump ports, three code bits
.subckt cp up upb dn dnb icp icp0 icp1 icp2 vctrl vdd vss
.ends cp
