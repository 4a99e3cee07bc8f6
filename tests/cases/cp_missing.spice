* no pump
.subckt lpf vctrl vtune hold vdd vss
.ends lpf
