v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable inverter} -60 -560 0 0 0.3 0.3 {}
T {vhigh comparator} 160 -560 0 0 0.3 0.3 {}
T {vlow comparator} 960 -560 0 0 0.3 0.3 {}
T {threshold ladder} 2560 -660 0 0 0.3 0.3 {}
T {NMOS pair for vhigh, 2 um2 each for a 5 mV threshold sigma} 240 250 0 0 0.2 0.2 {}
T {lvt, body on source, for 0.43 V at 1.71 V. 4 um2 each for an 8 mV threshold sigma, and no larger because vctrl's C2 is only 0.3 pF} 1240 -60 0 0 0.2 0.2 {}
T {5 uA tails from nbias} 440 560 0 0 0.2 0.2 {}
T {weak second-stage sink} 640 560 0 0 0.2 0.2 {}
T {long L, a quarter of the tail} 1640 -460 0 0 0.2 0.2 {}
T {Rht and Rhb are bypassed until their comparator trips, which gives about 10 mV of hysteresis.} 2240 -480 0 0 0.2 0.2 {}
T {about 4 uA at 1.8 V} 2640 -320 0 0 0.2 0.2 {}
T {lvt mirror keeps the pair in saturation at 0.43 V, hot and fast} 1240 260 0 0 0.2 0.2 {}
T {half the mirror's W/L, so it trips where ol meets dl1} 1640 260 0 0 0.2 0.2 {}
T {Taps at 0.671 and 0.253 of vdd. The thresholds follow the supply, so they are set to stay at least 20 mV inside the pump's 0.4 to 1.3 V at 1.71 and 1.89 V.} 2640 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPE L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MLH1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=dh1}
C {lab_pin.sym} 220 -370 0 0 {name=l7 lab=dh1}
C {lab_pin.sym} 220 -400 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MLH2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=dh1}
C {lab_pin.sym} 420 -370 0 0 {name=l11 lab=oh}
C {lab_pin.sym} 420 -400 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MCH L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l14 lab=oh}
C {lab_pin.sym} 620 -370 0 0 {name=l15 lab=x}
C {lab_pin.sym} 620 -400 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MPX L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l18 lab=x}
C {lab_pin.sym} 820 -370 0 0 {name=l19 lab=vhigh}
C {lab_pin.sym} 820 -400 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MPR L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l22 lab=pbn}
C {lab_pin.sym} 1020 -370 0 0 {name=l23 lab=pbn}
C {lab_pin.sym} 1020 -400 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MTL L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l26 lab=pbn}
C {lab_pin.sym} 1220 -370 0 0 {name=l27 lab=taill}
C {lab_pin.sym} 1220 -400 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MPUL L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1380 -400 0 0 {name=l30 lab=en}
C {lab_pin.sym} 1420 -370 0 0 {name=l31 lab=pbn}
C {lab_pin.sym} 1420 -400 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MPL L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1580 -400 0 0 {name=l34 lab=pbn}
C {lab_pin.sym} 1620 -370 0 0 {name=l35 lab=y}
C {lab_pin.sym} 1620 -400 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MPY1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1780 -400 0 0 {name=l38 lab=y}
C {lab_pin.sym} 1820 -370 0 0 {name=l39 lab=vlowb}
C {lab_pin.sym} 1820 -400 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MPY2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1980 -400 0 0 {name=l42 lab=vlowb}
C {lab_pin.sym} 2020 -370 0 0 {name=l43 lab=vlow}
C {lab_pin.sym} 2020 -400 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=MHT L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 2180 -400 0 0 {name=l46 lab=vhigh}
C {lab_pin.sym} 2220 -370 0 0 {name=l47 lab=lt}
C {lab_pin.sym} 2220 -400 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -100 0 0 {name=MIL1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l49 lab=taill}
C {lab_pin.sym} 1180 -100 0 0 {name=l50 lab=vctrl}
C {lab_pin.sym} 1220 -70 0 0 {name=l51 lab=dl1}
C {lab_pin.sym} 1220 -100 0 0 {name=l52 lab=taill}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -100 0 0 {name=MIL2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l53 lab=taill}
C {lab_pin.sym} 1380 -100 0 0 {name=l54 lab=thl}
C {lab_pin.sym} 1420 -70 0 0 {name=l55 lab=ol}
C {lab_pin.sym} 1420 -100 0 0 {name=l56 lab=taill}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNE L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l57 lab=enb}
C {lab_pin.sym} -20 200 0 0 {name=l58 lab=en}
C {lab_pin.sym} 20 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MIH1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l61 lab=dh1}
C {lab_pin.sym} 180 200 0 0 {name=l62 lab=vctrl}
C {lab_pin.sym} 220 230 0 0 {name=l63 lab=tailh}
C {lab_pin.sym} 220 200 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MIH2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l65 lab=oh}
C {lab_pin.sym} 380 200 0 0 {name=l66 lab=thh}
C {lab_pin.sym} 420 230 0 0 {name=l67 lab=tailh}
C {lab_pin.sym} 420 200 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNX L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l73 lab=vhigh}
C {lab_pin.sym} 780 200 0 0 {name=l74 lab=x}
C {lab_pin.sym} 820 230 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MLL1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l77 lab=dl1}
C {lab_pin.sym} 1180 200 0 0 {name=l78 lab=dl1}
C {lab_pin.sym} 1220 230 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=MLL2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l81 lab=ol}
C {lab_pin.sym} 1380 200 0 0 {name=l82 lab=dl1}
C {lab_pin.sym} 1420 230 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 200 0 0 {name=MCL L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l85 lab=y}
C {lab_pin.sym} 1580 200 0 0 {name=l86 lab=ol}
C {lab_pin.sym} 1620 230 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MNY1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l89 lab=vlowb}
C {lab_pin.sym} 1780 200 0 0 {name=l90 lab=y}
C {lab_pin.sym} 1820 230 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MNY2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l93 lab=vlow}
C {lab_pin.sym} 1980 200 0 0 {name=l94 lab=vlowb}
C {lab_pin.sym} 2020 230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MHB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l97 lab=lb}
C {lab_pin.sym} 2180 200 0 0 {name=l98 lab=vlowb}
C {lab_pin.sym} 2220 230 0 0 {name=l99 lab=lsw}
C {lab_pin.sym} 2220 200 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MTH L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l101 lab=tailh}
C {lab_pin.sym} 380 500 0 0 {name=l102 lab=nbias}
C {lab_pin.sym} 420 530 0 0 {name=l103 lab=tsh}
C {lab_pin.sym} 420 500 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MSH L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l105 lab=x}
C {lab_pin.sym} 580 500 0 0 {name=l106 lab=nbias}
C {lab_pin.sym} 620 530 0 0 {name=l107 lab=tsh}
C {lab_pin.sym} 620 500 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MENH L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l109 lab=tsh}
C {lab_pin.sym} 380 800 0 0 {name=l110 lab=en}
C {lab_pin.sym} 420 830 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MRL L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l113 lab=pbn}
C {lab_pin.sym} 980 500 0 0 {name=l114 lab=nbias}
C {lab_pin.sym} 1020 530 0 0 {name=l115 lab=tsl}
C {lab_pin.sym} 1020 500 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MENL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l117 lab=tsl}
C {lab_pin.sym} 980 800 0 0 {name=l118 lab=en}
C {lab_pin.sym} 1020 830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MPDY L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l121 lab=y}
C {lab_pin.sym} 1580 500 0 0 {name=l122 lab=enb}
C {lab_pin.sym} 1620 530 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1620 500 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=MENR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l125 lab=lsw}
C {lab_pin.sym} 2380 800 0 0 {name=l126 lab=en}
C {lab_pin.sym} 2420 830 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2420 800 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 -500 0 0 {name=RHT L=2.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -530 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 2600 -470 0 0 {name=l130 lab=lt}
C {lab_pin.sym} 2580 -500 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 -300 0 0 {name=RA L=148.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -330 0 0 {name=l132 lab=lt}
C {lab_pin.sym} 2600 -270 0 0 {name=l133 lab=thh}
C {lab_pin.sym} 2580 -300 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 -100 0 0 {name=RB L=189.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -130 0 0 {name=l135 lab=thh}
C {lab_pin.sym} 2600 -70 0 0 {name=l136 lab=thl}
C {lab_pin.sym} 2580 -100 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 100 0 0 {name=RC L=112.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 70 0 0 {name=l138 lab=thl}
C {lab_pin.sym} 2600 130 0 0 {name=l139 lab=lb}
C {lab_pin.sym} 2580 100 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 300 0 0 {name=RHB L=2.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 270 0 0 {name=l141 lab=lb}
C {lab_pin.sym} 2600 330 0 0 {name=l142 lab=lsw}
C {lab_pin.sym} 2580 300 0 0 {name=l143 lab=vss}
T {Pull oh and x up when disabled. nbias stays alive, so pulling oh down would leave a path through the sink.} 560 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=MPUH L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -730 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 580 -700 0 0 {name=l145 lab=en}
C {lab_pin.sym} 620 -670 0 0 {name=l146 lab=oh}
C {lab_pin.sym} 620 -700 0 0 {name=l147 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=MPUX L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -730 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 780 -700 0 0 {name=l149 lab=en}
C {lab_pin.sym} 820 -670 0 0 {name=l150 lab=x}
C {lab_pin.sym} 820 -700 0 0 {name=l151 lab=vdd}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 -650 0 0 {name=p2 lab=en}
C {ipin.sym} -400 -600 0 0 {name=p3 lab=nbias}
C {opin.sym} -400 -550 0 0 {name=p4 lab=vlow}
C {opin.sym} -400 -500 0 0 {name=p5 lab=vhigh}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p7 lab=vss}
