v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {30 uA reference diode, icp near 0.6 V} -100 -700 0 0 0.2 0.2 {}
T {20/1 fingers of 30 uA, 12 + 3 + 6 + 12} 260 -700 0 0 0.2 0.2 {}
T {one finger each, replica and nb feed} 760 -700 0 0 0.2 0.2 {}
T {wide for low drop at 1 mA} 160 -480 0 0 0.2 0.2 {}
T {replica switches scaled to code 2 (18 fingers)} 760 -480 0 0 0.2 0.2 {}
T {half-size dummies, opposite phase} 1360 -480 0 0 0.2 0.2 {}
T {8/1 fingers matched to the sources} 160 80 0 0 0.2 0.2 {}
T {icp bits switch the segment gates} 0 220 0 0 0.2 0.2 {}
T {replica amp holds rep at vctrl} 1100 200 0 0 0.2 0.2 {}
T {eight followers hold dump at vctrl} 1500 200 0 0 0.2 0.2 {}
T {Dump carries Icp for the whole of a phase error. Fewer followers slewed at ss, and dump then shared its charge with vctrl at every switch-over.} 1500 160 0 0 0.15 0.15 {}
T {2 pF Miller, 8 kohm moves the zero} 1160 680 0 0 0.2 0.2 {}
T {6 pF holds dump between pulses} 1560 680 0 0 0.2 0.2 {}
T {4 pF holds the sink gate against the DN edges} 1760 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MP0 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=icp}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=icp}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MP1 L=1 W=20 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MP6 L=0.15 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l25 lab=ps}
C {lab_pin.sym} 180 -400 0 0 {name=l26 lab=upb}
C {lab_pin.sym} 220 -370 0 0 {name=l27 lab=vctrl}
C {lab_pin.sym} 220 -400 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MP7 L=0.15 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l29 lab=ps}
C {lab_pin.sym} 380 -400 0 0 {name=l30 lab=up}
C {lab_pin.sym} 420 -370 0 0 {name=l31 lab=dump}
C {lab_pin.sym} 420 -400 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MP8 L=0.15 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l33 lab=rps}
C {lab_pin.sym} 780 -400 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 820 -370 0 0 {name=l35 lab=rep}
C {lab_pin.sym} 820 -400 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MP9 L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=l37 lab=vctrl}
C {lab_pin.sym} 1380 -400 0 0 {name=l38 lab=up}
C {lab_pin.sym} 1420 -370 0 0 {name=l39 lab=vctrl}
C {lab_pin.sym} 1420 -400 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MP10 L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l41 lab=dump}
C {lab_pin.sym} 1580 -400 0 0 {name=l42 lab=upb}
C {lab_pin.sym} 1620 -370 0 0 {name=l43 lab=dump}
C {lab_pin.sym} 1620 -400 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MN6 L=0.15 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l45 lab=vctrl}
C {lab_pin.sym} 180 -200 0 0 {name=l46 lab=dn}
C {lab_pin.sym} 220 -170 0 0 {name=l47 lab=ns}
C {lab_pin.sym} 220 -200 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MN7 L=0.15 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l49 lab=dump}
C {lab_pin.sym} 380 -200 0 0 {name=l50 lab=dnb}
C {lab_pin.sym} 420 -170 0 0 {name=l51 lab=ns}
C {lab_pin.sym} 420 -200 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MN8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l53 lab=rep}
C {lab_pin.sym} 780 -200 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 820 -170 0 0 {name=l55 lab=rns}
C {lab_pin.sym} 820 -200 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=MN9 L=0.15 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l57 lab=vctrl}
C {lab_pin.sym} 1380 -200 0 0 {name=l58 lab=dnb}
C {lab_pin.sym} 1420 -170 0 0 {name=l59 lab=vctrl}
C {lab_pin.sym} 1420 -200 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=MN10 L=0.15 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l61 lab=dump}
C {lab_pin.sym} 1580 -200 0 0 {name=l62 lab=dn}
C {lab_pin.sym} 1620 -170 0 0 {name=l63 lab=dump}
C {lab_pin.sym} 1620 -200 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 L=1 W=8 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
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
C {xschem/cp_ota.sym} 1800 300 0 0 {name=x3}
C {lab_pin.sym} 1740 260 0 0 {name=l1033 lab=vctrl}
C {lab_pin.sym} 1740 280 0 0 {name=l1034 lab=dump}
C {lab_pin.sym} 1860 260 0 0 {name=l1035 lab=dump}
C {lab_pin.sym} 1740 300 0 0 {name=l1036 lab=icp}
C {lab_pin.sym} 1740 320 0 0 {name=l1037 lab=nb}
C {lab_pin.sym} 1860 300 0 0 {name=l1038 lab=vdd}
C {lab_pin.sym} 1860 320 0 0 {name=l1039 lab=vss}
C {xschem/cp_ota.sym} 2000 300 0 0 {name=x4}
C {lab_pin.sym} 1940 260 0 0 {name=l1040 lab=vctrl}
C {lab_pin.sym} 1940 280 0 0 {name=l1041 lab=dump}
C {lab_pin.sym} 2060 260 0 0 {name=l1042 lab=dump}
C {lab_pin.sym} 1940 300 0 0 {name=l1043 lab=icp}
C {lab_pin.sym} 1940 320 0 0 {name=l1044 lab=nb}
C {lab_pin.sym} 2060 300 0 0 {name=l1045 lab=vdd}
C {lab_pin.sym} 2060 320 0 0 {name=l1046 lab=vss}
C {xschem/cp_ota.sym} 2200 300 0 0 {name=x5}
C {lab_pin.sym} 2140 260 0 0 {name=l1047 lab=vctrl}
C {lab_pin.sym} 2140 280 0 0 {name=l1048 lab=dump}
C {lab_pin.sym} 2260 260 0 0 {name=l1049 lab=dump}
C {lab_pin.sym} 2140 300 0 0 {name=l1050 lab=icp}
C {lab_pin.sym} 2140 320 0 0 {name=l1051 lab=nb}
C {lab_pin.sym} 2260 300 0 0 {name=l1052 lab=vdd}
C {lab_pin.sym} 2260 320 0 0 {name=l1053 lab=vss}
C {xschem/cp_ota.sym} 2400 300 0 0 {name=x6}
C {lab_pin.sym} 2340 260 0 0 {name=l1054 lab=vctrl}
C {lab_pin.sym} 2340 280 0 0 {name=l1055 lab=dump}
C {lab_pin.sym} 2460 260 0 0 {name=l1056 lab=dump}
C {lab_pin.sym} 2340 300 0 0 {name=l1057 lab=icp}
C {lab_pin.sym} 2340 320 0 0 {name=l1058 lab=nb}
C {lab_pin.sym} 2460 300 0 0 {name=l1059 lab=vdd}
C {lab_pin.sym} 2460 320 0 0 {name=l1060 lab=vss}
C {xschem/cp_ota.sym} 2600 300 0 0 {name=x7}
C {lab_pin.sym} 2540 260 0 0 {name=l1061 lab=vctrl}
C {lab_pin.sym} 2540 280 0 0 {name=l1062 lab=dump}
C {lab_pin.sym} 2660 260 0 0 {name=l1063 lab=dump}
C {lab_pin.sym} 2540 300 0 0 {name=l1064 lab=icp}
C {lab_pin.sym} 2540 320 0 0 {name=l1065 lab=nb}
C {lab_pin.sym} 2660 300 0 0 {name=l1066 lab=vdd}
C {lab_pin.sym} 2660 320 0 0 {name=l1067 lab=vss}
C {xschem/cp_ota.sym} 2800 300 0 0 {name=x8}
C {lab_pin.sym} 2740 260 0 0 {name=l1068 lab=vctrl}
C {lab_pin.sym} 2740 280 0 0 {name=l1069 lab=dump}
C {lab_pin.sym} 2860 260 0 0 {name=l1070 lab=dump}
C {lab_pin.sym} 2740 300 0 0 {name=l1071 lab=icp}
C {lab_pin.sym} 2740 320 0 0 {name=l1072 lab=nb}
C {lab_pin.sym} 2860 300 0 0 {name=l1073 lab=vdd}
C {lab_pin.sym} 2860 320 0 0 {name=l1074 lab=vss}
C {xschem/cp_ota.sym} 3000 300 0 0 {name=x9}
C {lab_pin.sym} 2940 260 0 0 {name=l1075 lab=vctrl}
C {lab_pin.sym} 2940 280 0 0 {name=l1076 lab=dump}
C {lab_pin.sym} 3060 260 0 0 {name=l1077 lab=dump}
C {lab_pin.sym} 2940 300 0 0 {name=l1078 lab=icp}
C {lab_pin.sym} 2940 320 0 0 {name=l1079 lab=nb}
C {lab_pin.sym} 3060 300 0 0 {name=l1080 lab=vdd}
C {lab_pin.sym} 3060 320 0 0 {name=l1081 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 600 0 0 {name=R1 L=17 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l147 lab=vbn}
C {lab_pin.sym} 1200 630 0 0 {name=l148 lab=zero}
C {lab_pin.sym} 1180 600 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 600 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l150 lab=zero}
C {lab_pin.sym} 1400 630 0 0 {name=l151 lab=rep}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=C2 model=cap_mim_m3_1 W=32 L=32 MF=3 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l152 lab=dump}
C {lab_pin.sym} 1600 630 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=C3 model=cap_mim_m3_1 W=32 L=32 MF=2 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l154 lab=vbn}
C {lab_pin.sym} 1800 630 0 0 {name=l155 lab=vss}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=dnb}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=icp}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=icp0}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=icp1}
C {ipin.sym} -400 -340 0 0 {name=p11 lab=icp2}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=vctrl}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 600 -2000 0 0 {name=MP15 L=1 W=20 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -2030 0 0 {name=l1001 lab=vdd}
C {lab_pin.sym} 580 -2000 0 0 {name=l1002 lab=gp2}
C {lab_pin.sym} 620 -1970 0 0 {name=l1003 lab=ps}
C {lab_pin.sym} 620 -2000 0 0 {name=l1004 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=MN19 L=1 W=8 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l1005 lab=ns}
C {lab_pin.sym} 580 1400 0 0 {name=l1006 lab=gn2}
C {lab_pin.sym} 620 1430 0 0 {name=l1007 lab=vss}
C {lab_pin.sym} 620 1400 0 0 {name=l1008 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MP16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l1009 lab=vdd}
C {lab_pin.sym} 180 800 0 0 {name=l1010 lab=icp2}
C {lab_pin.sym} 220 830 0 0 {name=l1011 lab=icp2b}
C {lab_pin.sym} 220 800 0 0 {name=l1012 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MN20 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l1013 lab=icp2b}
C {lab_pin.sym} 180 1000 0 0 {name=l1014 lab=icp2}
C {lab_pin.sym} 220 1030 0 0 {name=l1015 lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=l1016 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MN21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l1017 lab=icp}
C {lab_pin.sym} 780 800 0 0 {name=l1018 lab=icp2}
C {lab_pin.sym} 820 830 0 0 {name=l1019 lab=gp2}
C {lab_pin.sym} 820 800 0 0 {name=l1020 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MP17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l1021 lab=vdd}
C {lab_pin.sym} 780 1000 0 0 {name=l1022 lab=icp2}
C {lab_pin.sym} 820 1030 0 0 {name=l1023 lab=gp2}
C {lab_pin.sym} 820 1000 0 0 {name=l1024 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MN22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l1025 lab=vbn}
C {lab_pin.sym} 980 800 0 0 {name=l1026 lab=icp2}
C {lab_pin.sym} 1020 830 0 0 {name=l1027 lab=gn2}
C {lab_pin.sym} 1020 800 0 0 {name=l1028 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MN23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l1029 lab=gn2}
C {lab_pin.sym} 980 1000 0 0 {name=l1030 lab=icp2b}
C {lab_pin.sym} 1020 1030 0 0 {name=l1031 lab=vss}
C {lab_pin.sym} 1020 1000 0 0 {name=l1032 lab=vss}
T {wire loads} 2000 -720 0 0 0.3 0.3 {}
T {Wire loads are estimates at 0.1 fF/um of route, lvs_ignore so that extraction replaces them.} 2000 -680 0 0 0.2 0.2 {}
C {capa.sym} 2000 -600 0 0 {name=CW1 m=1 value=12f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2000 -630 0 0 {name=lw1a lab=ps}
C {lab_pin.sym} 2000 -570 0 0 {name=lw1b lab=vss}
T {source strap over 33 fingers, 120 um} 2020 -560 0 0 0.15 0.15 {}
C {capa.sym} 2300 -600 0 0 {name=CW2 m=1 value=12f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2300 -630 0 0 {name=lw2a lab=ns}
C {lab_pin.sym} 2300 -570 0 0 {name=lw2b lab=vss}
T {sink strap over 33 fingers, 120 um} 2320 -560 0 0 0.15 0.15 {}
C {capa.sym} 2600 -600 0 0 {name=CW3 m=1 value=12f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2600 -630 0 0 {name=lw3a lab=icp}
C {lab_pin.sym} 2600 -570 0 0 {name=lw3b lab=vss}
T {source gate line, 120 um} 2620 -560 0 0 0.15 0.15 {}
C {capa.sym} 2900 -600 0 0 {name=CW4 m=1 value=12f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2900 -630 0 0 {name=lw4a lab=vbn}
C {lab_pin.sym} 2900 -570 0 0 {name=lw4b lab=vss}
T {sink gate line, 120 um} 2920 -560 0 0 0.15 0.15 {}
C {capa.sym} 3200 -600 0 0 {name=CW5 m=1 value=20f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3200 -630 0 0 {name=lw5a lab=dump}
C {lab_pin.sym} 3200 -570 0 0 {name=lw5b lab=vss}
T {dump switches to eight followers, 200 um} 3220 -560 0 0 0.15 0.15 {}
C {capa.sym} 3500 -600 0 0 {name=CW6 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3500 -630 0 0 {name=lw6a lab=rep}
C {lab_pin.sym} 3500 -570 0 0 {name=lw6b lab=vss}
T {replica, 30 um} 3520 -560 0 0 0.15 0.15 {}
C {capa.sym} 2000 -400 0 0 {name=CW7 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2000 -430 0 0 {name=lw7a lab=gp0}
C {lab_pin.sym} 2000 -370 0 0 {name=lw7b lab=vss}
T {segment gates, 30 um} 2020 -360 0 0 0.15 0.15 {}
C {capa.sym} 2300 -400 0 0 {name=CW8 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2300 -430 0 0 {name=lw8a lab=gp1}
C {lab_pin.sym} 2300 -370 0 0 {name=lw8b lab=vss}
T {segment gates, 50 um} 2320 -360 0 0 0.15 0.15 {}
C {capa.sym} 2600 -400 0 0 {name=CW9 m=1 value=8f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2600 -430 0 0 {name=lw9a lab=gp2}
C {lab_pin.sym} 2600 -370 0 0 {name=lw9b lab=vss}
T {segment gates, 80 um} 2620 -360 0 0 0.15 0.15 {}
C {capa.sym} 2900 -400 0 0 {name=CW10 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2900 -430 0 0 {name=lw10a lab=gn0}
C {lab_pin.sym} 2900 -370 0 0 {name=lw10b lab=vss}
T {segment gates, 30 um} 2920 -360 0 0 0.15 0.15 {}
C {capa.sym} 3200 -400 0 0 {name=CW11 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3200 -430 0 0 {name=lw11a lab=gn1}
C {lab_pin.sym} 3200 -370 0 0 {name=lw11b lab=vss}
T {segment gates, 50 um} 3220 -360 0 0 0.15 0.15 {}
C {capa.sym} 3500 -400 0 0 {name=CW12 m=1 value=8f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3500 -430 0 0 {name=lw12a lab=gn2}
C {lab_pin.sym} 3500 -370 0 0 {name=lw12b lab=vss}
T {segment gates, 80 um} 3520 -360 0 0 0.15 0.15 {}
