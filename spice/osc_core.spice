* oscillator, its buffer and the divide-by-8

.subckt osc_core vtune band0 band1 band2 band3 en nbias oscp oscn fb d200 vdd vss
xvco tankp tankn vtune band0 band1 band2 band3 en vdd vss vco
xcoil tankp tankn vdd vss coil_vco
xbuf tankp tankn oscp oscn nbias en vdd vss oscbuf
xdiv oscp oscn nbias en fb d200 vdd vss div8

* wire loads, tank to buffer and buffer to its three loads
cw_tankp tankp vss 8f
cw_tankn tankn vss 8f
cw_oscp oscp vss 25f
cw_oscn oscn vss 25f
.ends osc_core
