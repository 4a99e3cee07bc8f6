v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tuned CML pre-amplifier for the ILO tank} -400 -200 0 0 0.4 0.4 {}
T {2.35 kohm beside the coil, loaded Q near 5} -40 60 0 0 0.2 0.2 {}
T {5 um fingers, 26 fF tank load} 360 60 0 0 0.2 0.2 {}
T {90 units of 10 uA, 0.9 mA} 640 260 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -300 80 0 0 {name=p3 lab=outp}
C {opin.sym} -300 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=bias}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R1 L=9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 0 0 0 {name=R2 L=9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 200 30 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 L=0.15 W=15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=outn}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=inp}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=src}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 L=0.15 W=15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=outp}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=inn}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=src}
C {lab_pin.sym} 620 0 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M3 L=0.5 W=10 nf=10 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l15 lab=src}
C {lab_pin.sym} 580 200 0 0 {name=l16 lab=bias}
C {lab_pin.sym} 620 230 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l18 lab=vss}
T {wire load} 800 120 0 0 0.2 0.2 {}
C {capa.sym} 800 200 0 0 {name=C1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 800 170 0 0 {name=l19 lab=src}
C {lab_pin.sym} 800 230 0 0 {name=l20 lab=vss}
