* multiplier core, its coil and the peak detector

.subckt mult_core oscp oscn trim0 trim1 trim2 en nbias clk thr0 thr1 thr2 tankp tankn pk_hi vdd vss
xilfm oscp oscn tankp tankn trim0 trim1 trim2 en nbias vdd vss ilfm
xcoil tankp tankn vdd vss coil_ilo
* thr0 loads the held peak and thr1 clears it to the floor; clk and thr2 are unused
xpk tankp tankn thr0 thr1 en nbias pk_hi vdd vss pkdet

* wire loads, tank to detector and output buffer
cw_tankp tankp vss 6f
cw_tankn tankn vss 6f
.ends mult_core
