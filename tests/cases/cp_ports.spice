* a pump with its codes on a continuation line
.subckt cp up upb dn dnb icp
+ icp0 icp1 icp2 vctrl vdd vss
m1 vctrl up vss vss nmos
.ends cp
