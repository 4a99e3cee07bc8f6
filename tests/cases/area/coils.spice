* two coupled halves, one pair uncoupled, one with a stray coupling
.subckt coil_pair p n ct vss
lhalf_p p1 ct 2n
lhalf_n ct n1 2n
kpair lhalf_p lhalf_n 0.5
rser_p p p1 1.5
rser_n n1 n 1.5
.ends coil_pair

.subckt coil_loose p n ct vss
lhalf_p p ct 1.5n
lhalf_n ct n 0.5n
.ends coil_loose

.subckt coil_stray p n ct vss
lhalf_p p ct 2n
kpair lhalf_p lother 0.5
.ends coil_stray
