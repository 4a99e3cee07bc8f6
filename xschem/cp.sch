v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {25 uA reference diode, icp near 0.6 V} -100 -700 0 0 0.2 0.2 {}
T {20/1 fingers of 25 uA, 6 + 3 + 6} 260 -700 0 0 0.2 0.2 {}
T {one finger each, replica and nb feed} 760 -700 0 0 0.2 0.2 {}
T {wide for low drop at 375 uA} 160 -480 0 0 0.2 0.2 {}
T {switches scaled to one finger} 760 -480 0 0 0.2 0.2 {}
T {half-size dummies, opposite phase} 1360 -480 0 0 0.2 0.2 {}
T {8/1 fingers matched to the sources} 160 80 0 0 0.2 0.2 {}
T {icp bits switch the segment gates} 0 220 0 0 0.2 0.2 {}
T {replica amp holds rep at vctrl} 1100 200 0 0 0.2 0.2 {}
T {dump held at vctrl} 1500 200 0 0 0.2 0.2 {}
T {2 pF Miller, 8 kohm moves the zero} 1160 680 0 0 0.2 0.2 {}
T {2 pF holds dump between pulses} 1560 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MP0 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=icp}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=icp}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MP1 L=1 W=20 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -630 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -600 0 0 {name=l6 lab=icp}
C {lab_pin.sym} 220 -570 0 0 {name=l7 lab=ps}
C {lab_pin.sym} 220 -600 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MP2 L=1 W=20 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -630 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -600 0 0 {name=l10 lab=gp0}
C {lab_pin.sym} 420 -570 0 0 {name=l11 lab=ps}
C {lab_pin.sym} 420 -600 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MP3 L=1 W=20 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 -600 0 0 {name=l14 lab=gp1}
C {lab_pin.sym} 620 -570 0 0 {name=l15 lab=ps}
C {lab_pin.sym} 620 -600 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MP4 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -630 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 780 -600 0 0 {name=l18 lab=icp}
C {lab_pin.sym} 820 -570 0 0 {name=l19 lab=rps}
C {lab_pin.sym} 820 -600 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=MP5 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 980 -600 0 0 {name=l22 lab=icp}
C {lab_pin.sym} 1020 -570 0 0 {name=l23 lab=nb}
C {lab_pin.sym} 1020 -600 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MP6 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l25 lab=ps}
C {lab_pin.sym} 180 -400 0 0 {name=l26 lab=upb}
C {lab_pin.sym} 220 -370 0 0 {name=l27 lab=vctrl}
C {lab_pin.sym} 220 -400 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MP7 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l29 lab=ps}
C {lab_pin.sym} 380 -400 0 0 {name=l30 lab=up}
C {lab_pin.sym} 420 -370 0 0 {name=l31 lab=dump}
C {lab_pin.sym} 420 -400 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MP8 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l33 lab=rps}
C {lab_pin.sym} 780 -400 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 820 -370 0 0 {name=l35 lab=rep}
C {lab_pin.sym} 820 -400 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MP9 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=l37 lab=vctrl}
C {lab_pin.sym} 1380 -400 0 0 {name=l38 lab=up}
C {lab_pin.sym} 1420 -370 0 0 {name=l39 lab=vctrl}
C {lab_pin.sym} 1420 -400 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MP10 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l41 lab=dump}
C {lab_pin.sym} 1580 -400 0 0 {name=l42 lab=upb}
C {lab_pin.sym} 1620 -370 0 0 {name=l43 lab=dump}
C {lab_pin.sym} 1620 -400 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MN6 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l45 lab=vctrl}
C {lab_pin.sym} 180 -200 0 0 {name=l46 lab=dn}
C {lab_pin.sym} 220 -170 0 0 {name=l47 lab=ns}
C {lab_pin.sym} 220 -200 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MN7 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l49 lab=dump}
C {lab_pin.sym} 380 -200 0 0 {name=l50 lab=dnb}
C {lab_pin.sym} 420 -170 0 0 {name=l51 lab=ns}
C {lab_pin.sym} 420 -200 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MN8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l53 lab=rep}
C {lab_pin.sym} 780 -200 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 820 -170 0 0 {name=l55 lab=rns}
C {lab_pin.sym} 820 -200 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=MN9 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l57 lab=vctrl}
C {lab_pin.sym} 1380 -200 0 0 {name=l58 lab=dnb}
C {lab_pin.sym} 1420 -170 0 0 {name=l59 lab=vctrl}
C {lab_pin.sym} 1420 -200 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=MN10 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l61 lab=dump}
C {lab_pin.sym} 1580 -200 0 0 {name=l62 lab=dn}
C {lab_pin.sym} 1620 -170 0 0 {name=l63 lab=dump}
C {lab_pin.sym} 1620 -200 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 L=1 W=8 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l65 lab=ns}
C {lab_pin.sym} 180 0 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 220 30 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN2 L=1 W=8 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l69 lab=ns}
C {lab_pin.sym} 380 0 0 0 {name=l70 lab=gn0}
C {lab_pin.sym} 420 30 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN3 L=1 W=8 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l73 lab=ns}
C {lab_pin.sym} 580 0 0 0 {name=l74 lab=gn1}
C {lab_pin.sym} 620 30 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN4 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l77 lab=rns}
C {lab_pin.sym} 780 0 0 0 {name=l78 lab=vbn}
C {lab_pin.sym} 820 30 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN5 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l81 lab=nb}
C {lab_pin.sym} 980 0 0 0 {name=l82 lab=nb}
C {lab_pin.sym} 1020 30 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l86 lab=icp0}
C {lab_pin.sym} 20 330 0 0 {name=l87 lab=icp0b}
C {lab_pin.sym} 20 300 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MN11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l89 lab=icp0b}
C {lab_pin.sym} -20 500 0 0 {name=l90 lab=icp0}
C {lab_pin.sym} 20 530 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MP12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 180 300 0 0 {name=l94 lab=icp1}
C {lab_pin.sym} 220 330 0 0 {name=l95 lab=icp1b}
C {lab_pin.sym} 220 300 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MN12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l97 lab=icp1b}
C {lab_pin.sym} 180 500 0 0 {name=l98 lab=icp1}
C {lab_pin.sym} 220 530 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l101 lab=icp}
C {lab_pin.sym} 380 300 0 0 {name=l102 lab=icp0}
C {lab_pin.sym} 420 330 0 0 {name=l103 lab=gp0}
C {lab_pin.sym} 420 300 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MP13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 380 500 0 0 {name=l106 lab=icp0}
C {lab_pin.sym} 420 530 0 0 {name=l107 lab=gp0}
C {lab_pin.sym} 420 500 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MN14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l109 lab=vbn}
C {lab_pin.sym} 580 300 0 0 {name=l110 lab=icp0}
C {lab_pin.sym} 620 330 0 0 {name=l111 lab=gn0}
C {lab_pin.sym} 620 300 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MN15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l113 lab=gn0}
C {lab_pin.sym} 580 500 0 0 {name=l114 lab=icp0b}
C {lab_pin.sym} 620 530 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MN16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l117 lab=icp}
C {lab_pin.sym} 780 300 0 0 {name=l118 lab=icp1}
C {lab_pin.sym} 820 330 0 0 {name=l119 lab=gp1}
C {lab_pin.sym} 820 300 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MP14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 780 500 0 0 {name=l122 lab=icp1}
C {lab_pin.sym} 820 530 0 0 {name=l123 lab=gp1}
C {lab_pin.sym} 820 500 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MN17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l125 lab=vbn}
C {lab_pin.sym} 980 300 0 0 {name=l126 lab=icp1}
C {lab_pin.sym} 1020 330 0 0 {name=l127 lab=gn1}
C {lab_pin.sym} 1020 300 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MN18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l129 lab=gn1}
C {lab_pin.sym} 980 500 0 0 {name=l130 lab=icp1b}
C {lab_pin.sym} 1020 530 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1020 500 0 0 {name=l132 lab=vss}
C {xschem/cp_ota.sym} 1200 300 0 0 {name=x1}
C {lab_pin.sym} 1140 260 0 0 {name=l133 lab=rep}
C {lab_pin.sym} 1140 280 0 0 {name=l134 lab=vctrl}
C {lab_pin.sym} 1260 260 0 0 {name=l135 lab=vbn}
C {lab_pin.sym} 1140 300 0 0 {name=l136 lab=icp}
C {lab_pin.sym} 1140 320 0 0 {name=l137 lab=nb}
C {lab_pin.sym} 1260 300 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 1260 320 0 0 {name=l139 lab=vss}
C {xschem/cp_ota.sym} 1600 300 0 0 {name=x2}
C {lab_pin.sym} 1540 260 0 0 {name=l140 lab=vctrl}
C {lab_pin.sym} 1540 280 0 0 {name=l141 lab=dump}
C {lab_pin.sym} 1660 260 0 0 {name=l142 lab=dump}
C {lab_pin.sym} 1540 300 0 0 {name=l143 lab=icp}
C {lab_pin.sym} 1540 320 0 0 {name=l144 lab=nb}
C {lab_pin.sym} 1660 300 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1660 320 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 600 0 0 {name=R1 L=17 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l147 lab=vbn}
C {lab_pin.sym} 1200 630 0 0 {name=l148 lab=zero}
C {lab_pin.sym} 1180 600 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 600 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l150 lab=zero}
C {lab_pin.sym} 1400 630 0 0 {name=l151 lab=rep}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=C2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l152 lab=dump}
C {lab_pin.sym} 1600 630 0 0 {name=l153 lab=vss}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=dnb}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=icp}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=icp0}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=icp1}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=vctrl}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=vss}
