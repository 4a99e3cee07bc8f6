* sopquint coils, pi models with Q = 10 at their own frequency

* oscillator coil, 6 nH differential, centre-tapped, Q = 10 at 800 MHz
* Two coupled halves of 2 nH with k = 0.5 give 2 * 2n * (1 + 0.5) = 6 nH.
* Series loss 1.5 ohm a half gives wL/R = 30.2/3.0 = 10 (Rp about 300 ohm).
.subckt coil_vco p n ct vss
lhalf_p p1 ct 2n
lhalf_n ct n1 2n
kpair lhalf_p lhalf_n 0.5
rser_p p p1 1.5
rser_n n1 n 1.5
* winding to substrate
cpar_p p ps 60f
rsub_p ps vss 400
cpar_n n ns 60f
rsub_n ns vss 400
.ends coil_vco

* multiplier coil, 1.0 nH differential, centre-tapped, Q = 10 at 4 GHz
* Halves of 0.3333 nH with k = 0.5 give 1.0 nH. Series loss 1.25 ohm a half
* gives wL/R = 25.1/2.5 = 10 (Rp about 250 ohm).
.subckt coil_ilo p n ct vss
lhalf_p p1 ct 0.3333n
lhalf_n ct n1 0.3333n
kpair lhalf_p lhalf_n 0.5
rser_p p p1 1.25
rser_n n1 n 1.25
cpar_p p ps 15f
rsub_p ps vss 200
cpar_n n ns 15f
rsub_n ns vss 200
.ends coil_ilo

* output pre-amplifier load, 9 nH differential, centre-tapped, Q = 10 at 4 GHz
* Halves of 3 nH with k = 0.5 give 9 nH. Series loss 11.3 ohm a half gives
* wL/R = 226/22.6 = 10 (Rp about 2.3 kohm differential).
.subckt coil_pre p n ct vss
lhalf_p p1 ct 3n
lhalf_n ct n1 3n
kpair lhalf_p lhalf_n 0.5
rser_p p p1 11.3
rser_n n1 n 11.3
cpar_p p ps 40f
rsub_p ps vss 400
cpar_n n ns 40f
rsub_n ns vss 400
.ends coil_pre
