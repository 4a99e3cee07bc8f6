v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {n pair covers the upper range} -60 -180 0 0 0.2 0.2 {}
T {p pair in own well, lower range} 840 -180 0 0 0.2 0.2 {}
T {12.5 uA tails from 25 uA diodes} 240 240 0 0 0.2 0.2 {}
T {lvt loads keep n pair saturated at 1.3 V} -60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=an}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tn}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=out}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=tn}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MN3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l9 lab=tn}
C {lab_pin.sym} 80 200 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 120 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 120 200 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MP3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=an}
C {lab_pin.sym} 20 -270 0 0 {name=l15 lab=an}
C {lab_pin.sym} 20 -300 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=MP4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l18 lab=an}
C {lab_pin.sym} 220 -270 0 0 {name=l19 lab=out}
C {lab_pin.sym} 220 -300 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MP5 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 1020 -270 0 0 {name=l23 lab=tp}
C {lab_pin.sym} 1020 -300 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -100 0 0 {name=MP1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l25 lab=tp}
C {lab_pin.sym} 880 -100 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 920 -70 0 0 {name=l27 lab=ap}
C {lab_pin.sym} 920 -100 0 0 {name=l28 lab=tp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -100 0 0 {name=MP2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=l29 lab=tp}
C {lab_pin.sym} 1080 -100 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 1120 -70 0 0 {name=l31 lab=out}
C {lab_pin.sym} 1120 -100 0 0 {name=l32 lab=tp}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MN4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l33 lab=ap}
C {lab_pin.sym} 880 100 0 0 {name=l34 lab=ap}
C {lab_pin.sym} 920 130 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MN5 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l37 lab=out}
C {lab_pin.sym} 1080 100 0 0 {name=l38 lab=ap}
C {lab_pin.sym} 1120 130 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1120 100 0 0 {name=l40 lab=vss}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -60 0 0 {name=p2 lab=inn}
C {opin.sym} 1400 -100 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -20 0 0 {name=p4 lab=vbp}
C {ipin.sym} -400 20 0 0 {name=p5 lab=nb}
C {iopin.sym} 1400 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} 1400 300 0 0 {name=p7 lab=vss}
