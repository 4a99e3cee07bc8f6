v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref flip-flop} -40 -720 0 0 0.4 0.4 {}
T {6 um stacks: a late edge must pull y fully low before the reset lands,} -40 -340 0 0 0.2 0.2 {}
T {else the late pulse narrows with skew (1.3 times Icp near zero at 2 um)} -40 -310 0 0 0.2 0.2 {}
T {3 um reset pulls x down through the larger stack gates} -40 -280 0 0 0.2 0.2 {}
T {6 um pull-ups end both pulses sharply} -40 -250 0 0 0.2 0.2 {}
T {fb flip-flop} -40 -120 0 0 0.4 0.4 {}
T {NOR drive sets the 150-300 ps reset} 960 -420 0 0 0.2 0.2 {}
T {pass gate matches one inverter delay} 1560 -720 0 0 0.2 0.2 {}
T {6/3 first inverters put UPB and DNB within 6 ps of UP and DN} 1760 -460 0 0 0.2 0.2 {}
T {drivers sized for the pump switch gates} 1960 -720 0 0 0.2 0.2 {}
T {lock window} 160 560 0 0 0.4 0.4 {}
T {4 um so the resistor sets the delay} 560 620 0 0 0.2 0.2 {}
T {window from 34 kohm and 32 fF} 560 580 0 0 0.2 0.2 {}
T {slow discharge keeps wide valid past the clock edge} 760 900 0 0 0.2 0.2 {}
T {static flip-flop, clocked as the pulse ends} 1160 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MP1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=xu1}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MP2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l5 lab=xu1}
C {lab_pin.sym} -20 -500 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 20 -470 0 0 {name=l7 lab=xu}
C {lab_pin.sym} 20 -500 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MN1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l9 lab=xu}
C {lab_pin.sym} -20 -400 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 20 -370 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 -400 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MP3 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -630 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 180 -600 0 0 {name=l14 lab=xu}
C {lab_pin.sym} 220 -570 0 0 {name=l15 lab=yu}
C {lab_pin.sym} 220 -600 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -500 0 0 {name=MN2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -530 0 0 {name=l17 lab=yu}
C {lab_pin.sym} 180 -500 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 220 -470 0 0 {name=l19 lab=yu1}
C {lab_pin.sym} 220 -500 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MN3 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l21 lab=yu1}
C {lab_pin.sym} 180 -400 0 0 {name=l22 lab=xu}
C {lab_pin.sym} 220 -370 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 -400 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP4 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=rst}
C {lab_pin.sym} 20 30 0 0 {name=l27 lab=xd1}
C {lab_pin.sym} 20 0 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MP5 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l29 lab=xd1}
C {lab_pin.sym} -20 100 0 0 {name=l30 lab=fb}
C {lab_pin.sym} 20 130 0 0 {name=l31 lab=xd}
C {lab_pin.sym} 20 100 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=xd}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=rst}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP6 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l38 lab=xd}
C {lab_pin.sym} 220 30 0 0 {name=l39 lab=yd}
C {lab_pin.sym} 220 0 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN5 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l41 lab=yd}
C {lab_pin.sym} 180 100 0 0 {name=l42 lab=fb}
C {lab_pin.sym} 220 130 0 0 {name=l43 lab=yd1}
C {lab_pin.sym} 220 100 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN6 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l45 lab=yd1}
C {lab_pin.sym} 180 200 0 0 {name=l46 lab=xd}
C {lab_pin.sym} 220 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MP7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l50 lab=yu}
C {lab_pin.sym} 1020 -270 0 0 {name=l51 lab=nor1}
C {lab_pin.sym} 1020 -300 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MP8 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l53 lab=nor1}
C {lab_pin.sym} 980 -200 0 0 {name=l54 lab=yd}
C {lab_pin.sym} 1020 -170 0 0 {name=l55 lab=rst}
C {lab_pin.sym} 1020 -200 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MN7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l57 lab=rst}
C {lab_pin.sym} 980 -100 0 0 {name=l58 lab=yu}
C {lab_pin.sym} 1020 -70 0 0 {name=l59 lab=norh}
C {lab_pin.sym} 1020 -100 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MN8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l61 lab=rst}
C {lab_pin.sym} 1180 -100 0 0 {name=l62 lab=yd}
C {lab_pin.sym} 1220 -70 0 0 {name=l63 lab=norh}
C {lab_pin.sym} 1220 -100 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -600 0 0 {name=MN11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 0 {name=l81 lab=yu}
C {lab_pin.sym} 1580 -600 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1620 -570 0 0 {name=l83 lab=tu}
C {lab_pin.sym} 1620 -600 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -500 0 0 {name=MP11 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 0 {name=l85 lab=yu}
C {lab_pin.sym} 1580 -500 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1620 -470 0 0 {name=l87 lab=tu}
C {lab_pin.sym} 1620 -500 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=MP12 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -630 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1980 -600 0 0 {name=l90 lab=tu}
C {lab_pin.sym} 2020 -570 0 0 {name=l91 lab=up}
C {lab_pin.sym} 2020 -600 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -500 0 0 {name=MN12 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -530 0 0 {name=l93 lab=up}
C {lab_pin.sym} 1980 -500 0 0 {name=l94 lab=tu}
C {lab_pin.sym} 2020 -470 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2020 -500 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MP13 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1780 -400 0 0 {name=l98 lab=yu}
C {lab_pin.sym} 1820 -370 0 0 {name=l99 lab=nu}
C {lab_pin.sym} 1820 -400 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=MN13 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l101 lab=nu}
C {lab_pin.sym} 1780 -300 0 0 {name=l102 lab=yu}
C {lab_pin.sym} 1820 -270 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1820 -300 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MP14 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1980 -400 0 0 {name=l106 lab=nu}
C {lab_pin.sym} 2020 -370 0 0 {name=l107 lab=upb}
C {lab_pin.sym} 2020 -400 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=MN14 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l109 lab=upb}
C {lab_pin.sym} 1980 -300 0 0 {name=l110 lab=nu}
C {lab_pin.sym} 2020 -270 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2020 -300 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l113 lab=yd}
C {lab_pin.sym} 1580 0 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l115 lab=td}
C {lab_pin.sym} 1620 0 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MP15 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l117 lab=yd}
C {lab_pin.sym} 1580 100 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1620 130 0 0 {name=l119 lab=td}
C {lab_pin.sym} 1620 100 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP16 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l122 lab=td}
C {lab_pin.sym} 2020 30 0 0 {name=l123 lab=dn}
C {lab_pin.sym} 2020 0 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MN16 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l125 lab=dn}
C {lab_pin.sym} 1980 100 0 0 {name=l126 lab=td}
C {lab_pin.sym} 2020 130 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2020 100 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MP17 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1780 200 0 0 {name=l130 lab=yd}
C {lab_pin.sym} 1820 230 0 0 {name=l131 lab=nd}
C {lab_pin.sym} 1820 200 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MN17 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l133 lab=nd}
C {lab_pin.sym} 1780 300 0 0 {name=l134 lab=yd}
C {lab_pin.sym} 1820 330 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MP18 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1980 200 0 0 {name=l138 lab=nd}
C {lab_pin.sym} 2020 230 0 0 {name=l139 lab=dnb}
C {lab_pin.sym} 2020 200 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MN18 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l141 lab=dnb}
C {lab_pin.sym} 1980 300 0 0 {name=l142 lab=nd}
C {lab_pin.sym} 2020 330 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MP19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l146 lab=yu}
C {lab_pin.sym} 20 730 0 0 {name=l147 lab=pulse}
C {lab_pin.sym} 20 700 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MP20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 180 700 0 0 {name=l150 lab=yd}
C {lab_pin.sym} 220 730 0 0 {name=l151 lab=pulse}
C {lab_pin.sym} 220 700 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l153 lab=pulse}
C {lab_pin.sym} -20 800 0 0 {name=l154 lab=yu}
C {lab_pin.sym} 20 830 0 0 {name=l155 lab=pulse1}
C {lab_pin.sym} 20 800 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MN20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l157 lab=pulse1}
C {lab_pin.sym} -20 900 0 0 {name=l158 lab=yd}
C {lab_pin.sym} 20 930 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MP21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 380 700 0 0 {name=l162 lab=pulse}
C {lab_pin.sym} 420 730 0 0 {name=l163 lab=pulseb}
C {lab_pin.sym} 420 700 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MN21 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l165 lab=pulseb}
C {lab_pin.sym} 380 800 0 0 {name=l166 lab=pulse}
C {lab_pin.sym} 420 830 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=MP22 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 580 700 0 0 {name=l170 lab=pulseb}
C {lab_pin.sym} 620 730 0 0 {name=l171 lab=rc}
C {lab_pin.sym} 620 700 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 800 0 0 {name=R1 L=34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 770 0 0 {name=l173 lab=rc}
C {lab_pin.sym} 700 830 0 0 {name=l174 lab=slow}
C {lab_pin.sym} 680 800 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MN22 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l176 lab=slow}
C {lab_pin.sym} 780 900 0 0 {name=l177 lab=pulseb}
C {lab_pin.sym} 820 930 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 800 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l180 lab=slow}
C {lab_pin.sym} 900 830 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=MP23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 980 700 0 0 {name=l183 lab=slow}
C {lab_pin.sym} 1020 730 0 0 {name=l184 lab=slowb}
C {lab_pin.sym} 1020 700 0 0 {name=l185 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MN23 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l186 lab=slowb}
C {lab_pin.sym} 980 800 0 0 {name=l187 lab=slow}
C {lab_pin.sym} 1020 830 0 0 {name=l188 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 700 0 0 {name=MP24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 670 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 1080 700 0 0 {name=l191 lab=slowb}
C {lab_pin.sym} 1120 730 0 0 {name=l192 lab=wide}
C {lab_pin.sym} 1120 700 0 0 {name=l193 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=MN24 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l194 lab=wide}
C {lab_pin.sym} 1080 800 0 0 {name=l195 lab=slowb}
C {lab_pin.sym} 1120 830 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 1120 800 0 0 {name=l197 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MP25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l199 lab=pulseb}
C {lab_pin.sym} 1220 1030 0 0 {name=l200 lab=clkb}
C {lab_pin.sym} 1220 1000 0 0 {name=l201 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MN25 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l202 lab=clkb}
C {lab_pin.sym} 1180 1100 0 0 {name=l203 lab=pulseb}
C {lab_pin.sym} 1220 1130 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 1220 1100 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=MN26 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 670 0 0 {name=l206 lab=wide}
C {lab_pin.sym} 1280 700 0 0 {name=l207 lab=clkb}
C {lab_pin.sym} 1320 730 0 0 {name=l208 lab=master}
C {lab_pin.sym} 1320 700 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=MP26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l210 lab=wide}
C {lab_pin.sym} 1280 800 0 0 {name=l211 lab=pulseb}
C {lab_pin.sym} 1320 830 0 0 {name=l212 lab=master}
C {lab_pin.sym} 1320 800 0 0 {name=l213 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 700 0 0 {name=MP27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 1380 700 0 0 {name=l215 lab=master}
C {lab_pin.sym} 1420 730 0 0 {name=l216 lab=masterb}
C {lab_pin.sym} 1420 700 0 0 {name=l217 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MN27 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l218 lab=masterb}
C {lab_pin.sym} 1380 800 0 0 {name=l219 lab=master}
C {lab_pin.sym} 1420 830 0 0 {name=l220 lab=vss}
C {lab_pin.sym} 1420 800 0 0 {name=l221 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=MP28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=l222 lab=vdd}
C {lab_pin.sym} 1480 700 0 0 {name=l223 lab=masterb}
C {lab_pin.sym} 1520 730 0 0 {name=l224 lab=masterf}
C {lab_pin.sym} 1520 700 0 0 {name=l225 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MN28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l226 lab=masterf}
C {lab_pin.sym} 1480 800 0 0 {name=l227 lab=masterb}
C {lab_pin.sym} 1520 830 0 0 {name=l228 lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l229 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=MN29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l230 lab=masterf}
C {lab_pin.sym} 1580 700 0 0 {name=l231 lab=pulseb}
C {lab_pin.sym} 1620 730 0 0 {name=l232 lab=master}
C {lab_pin.sym} 1620 700 0 0 {name=l233 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MP29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l234 lab=masterf}
C {lab_pin.sym} 1580 800 0 0 {name=l235 lab=clkb}
C {lab_pin.sym} 1620 830 0 0 {name=l236 lab=master}
C {lab_pin.sym} 1620 800 0 0 {name=l237 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 700 0 0 {name=MN30 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 670 0 0 {name=l238 lab=masterb}
C {lab_pin.sym} 1680 700 0 0 {name=l239 lab=pulseb}
C {lab_pin.sym} 1720 730 0 0 {name=l240 lab=slave}
C {lab_pin.sym} 1720 700 0 0 {name=l241 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 800 0 0 {name=MP30 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 770 0 0 {name=l242 lab=masterb}
C {lab_pin.sym} 1680 800 0 0 {name=l243 lab=clkb}
C {lab_pin.sym} 1720 830 0 0 {name=l244 lab=slave}
C {lab_pin.sym} 1720 800 0 0 {name=l245 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=MP31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=l246 lab=vdd}
C {lab_pin.sym} 1780 700 0 0 {name=l247 lab=slave}
C {lab_pin.sym} 1820 730 0 0 {name=l248 lab=slaveb}
C {lab_pin.sym} 1820 700 0 0 {name=l249 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MN31 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l250 lab=slaveb}
C {lab_pin.sym} 1780 800 0 0 {name=l251 lab=slave}
C {lab_pin.sym} 1820 830 0 0 {name=l252 lab=vss}
C {lab_pin.sym} 1820 800 0 0 {name=l253 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 700 0 0 {name=MP32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 670 0 0 {name=l254 lab=vdd}
C {lab_pin.sym} 1880 700 0 0 {name=l255 lab=slaveb}
C {lab_pin.sym} 1920 730 0 0 {name=l256 lab=slavef}
C {lab_pin.sym} 1920 700 0 0 {name=l257 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 800 0 0 {name=MN32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 770 0 0 {name=l258 lab=slavef}
C {lab_pin.sym} 1880 800 0 0 {name=l259 lab=slaveb}
C {lab_pin.sym} 1920 830 0 0 {name=l260 lab=vss}
C {lab_pin.sym} 1920 800 0 0 {name=l261 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=MN33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=l262 lab=slavef}
C {lab_pin.sym} 1980 700 0 0 {name=l263 lab=clkb}
C {lab_pin.sym} 2020 730 0 0 {name=l264 lab=slave}
C {lab_pin.sym} 2020 700 0 0 {name=l265 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MP33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l266 lab=slavef}
C {lab_pin.sym} 1980 800 0 0 {name=l267 lab=pulseb}
C {lab_pin.sym} 2020 830 0 0 {name=l268 lab=slave}
C {lab_pin.sym} 2020 800 0 0 {name=l269 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 700 0 0 {name=MP34 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 670 0 0 {name=l270 lab=vdd}
C {lab_pin.sym} 2080 700 0 0 {name=l271 lab=slave}
C {lab_pin.sym} 2120 730 0 0 {name=l272 lab=lock_wide}
C {lab_pin.sym} 2120 700 0 0 {name=l273 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MN34 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l274 lab=lock_wide}
C {lab_pin.sym} 2080 800 0 0 {name=l275 lab=slave}
C {lab_pin.sym} 2120 830 0 0 {name=l276 lab=vss}
C {lab_pin.sym} 2120 800 0 0 {name=l277 lab=vss}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=fb}
C {opin.sym} -400 -520 0 0 {name=p3 lab=up}
C {opin.sym} -400 -480 0 0 {name=p4 lab=upb}
C {opin.sym} -400 -440 0 0 {name=p5 lab=dn}
C {opin.sym} -400 -400 0 0 {name=p6 lab=dnb}
C {opin.sym} -400 -360 0 0 {name=p7 lab=lock_wide}
C {ipin.sym} -400 -340 0 0 {name=p10 lab=hold}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vss}
T {wire loads} 2600 -120 0 0 0.3 0.3 {}
T {Wire loads are estimates at 0.1 fF/um of route, lvs_ignore so that extraction replaces them.} 2600 -80 0 0 0.2 0.2 {}
C {capa.sym} 2600 0 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2600 -30 0 0 {name=lw1a lab=xu}
C {lab_pin.sym} 2600 30 0 0 {name=lw1b lab=vss}
T {local, 20 um} 2620 40 0 0 0.15 0.15 {}
C {capa.sym} 2900 0 0 0 {name=CW2 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2900 -30 0 0 {name=lw2a lab=yu}
C {lab_pin.sym} 2900 30 0 0 {name=lw2b lab=vss}
T {to NOR and drivers, 30 um} 2920 40 0 0 0.15 0.15 {}
C {capa.sym} 3200 0 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3200 -30 0 0 {name=lw3a lab=xd}
C {lab_pin.sym} 3200 30 0 0 {name=lw3b lab=vss}
T {local, 20 um} 3220 40 0 0 0.15 0.15 {}
C {capa.sym} 3500 0 0 0 {name=CW4 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3500 -30 0 0 {name=lw4a lab=yd}
C {lab_pin.sym} 3500 30 0 0 {name=lw4b lab=vss}
T {to NOR and drivers, 30 um} 3520 40 0 0 0.15 0.15 {}
C {capa.sym} 3800 0 0 0 {name=CW5 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3800 -30 0 0 {name=lw5a lab=rst}
C {lab_pin.sym} 3800 30 0 0 {name=lw5b lab=vss}
T {NOR to four reset gates, 40 um} 3820 40 0 0 0.15 0.15 {}
C {capa.sym} 4100 0 0 0 {name=CW6 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 4100 -30 0 0 {name=lw6a lab=tu}
C {lab_pin.sym} 4100 30 0 0 {name=lw6b lab=vss}
T {local, 20 um} 4120 40 0 0 0.15 0.15 {}
C {capa.sym} 2600 200 0 0 {name=CW7 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2600 170 0 0 {name=lw7a lab=nu}
C {lab_pin.sym} 2600 230 0 0 {name=lw7b lab=vss}
T {local, 20 um} 2620 240 0 0 0.15 0.15 {}
C {capa.sym} 2900 200 0 0 {name=CW8 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2900 170 0 0 {name=lw8a lab=td}
C {lab_pin.sym} 2900 230 0 0 {name=lw8b lab=vss}
T {local, 20 um} 2920 240 0 0 0.15 0.15 {}
C {capa.sym} 3200 200 0 0 {name=CW9 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3200 170 0 0 {name=lw9a lab=nd}
C {lab_pin.sym} 3200 230 0 0 {name=lw9b lab=vss}
T {local, 20 um} 3220 240 0 0 0.15 0.15 {}
T {hold} 960 -1020 0 0 0.4 0.4 {}
T {hold keeps both flip-flops in reset, so UP and DN stay low and no pump current reaches vctrl} 960 -990 0 0 0.2 0.2 {}
T {small inverter, hold is static} 900 -720 0 0 0.2 0.2 {}
T {6 um so the NOR's 1 um pull-downs still set the reset} 1160 -720 0 0 0.2 0.2 {}
T {holds rst high, DC only} 1360 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -900 0 0 {name=MP35 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -930 0 0 {name=lha0 lab=vdd}
C {lab_pin.sym} 980 -900 0 0 {name=lha1 lab=hold}
C {lab_pin.sym} 1020 -870 0 0 {name=lha2 lab=holdb}
C {lab_pin.sym} 1020 -900 0 0 {name=lha3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -800 0 0 {name=MN35 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -830 0 0 {name=lhb0 lab=holdb}
C {lab_pin.sym} 980 -800 0 0 {name=lhb1 lab=hold}
C {lab_pin.sym} 1020 -770 0 0 {name=lhb2 lab=vss}
C {lab_pin.sym} 1020 -800 0 0 {name=lhb3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -800 0 0 {name=MN36 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 0 {name=lhc0 lab=norh}
C {lab_pin.sym} 1180 -800 0 0 {name=lhc1 lab=holdb}
C {lab_pin.sym} 1220 -770 0 0 {name=lhc2 lab=vss}
C {lab_pin.sym} 1220 -800 0 0 {name=lhc3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -900 0 0 {name=MP36 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -930 0 0 {name=lhd0 lab=vdd}
C {lab_pin.sym} 1380 -900 0 0 {name=lhd1 lab=holdb}
C {lab_pin.sym} 1420 -870 0 0 {name=lhd2 lab=rst}
C {lab_pin.sym} 1420 -900 0 0 {name=lhd3 lab=vdd}
C {capa.sym} 4400 0 0 0 {name=CW10 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 4400 -30 0 0 {name=lw10a lab=holdb}
C {lab_pin.sym} 4400 30 0 0 {name=lw10b lab=vss}
T {hold inverter to the NOR, 20 um} 4420 40 0 0 0.15 0.15 {}
