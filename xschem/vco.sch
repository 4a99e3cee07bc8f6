v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {800 MHz LC oscillator core, varactors and band bank} -400 -320 0 0 0.3 0.3 {}
T {gm for loop gain 3 at ss, L=0.25 for low gds} -60 60 0 0 0.2 0.2 {}
T {4.4 mA in oscillation at tt} 420 -60 0 0 0.2 0.2 {}
T {40 mV drop at 4 mA} 640 40 0 0 0.2 0.2 {}
T {sets top band near 880 MHz} 820 40 0 0 0.2 0.2 {}
T {3x varactor Cmax, limits its swing} -60 460 0 0 0.2 0.2 {}
T {Kvco 21 to 29 MHz/V at tt} 380 460 0 0 0.2 0.2 {}
T {3.45 kohm with end contacts, pole near 11 MHz} 780 460 0 0 0.2 0.2 {}
T {gate bias 0.61 vdd, 5 uA} 1180 460 0 0 0.2 0.2 {}
T {20 pF, with the divider a 65 kHz pole} 1780 460 0 0 0.2 0.2 {}
T {0.32 pF LSB, about 9 MHz a code} -60 860 0 0 0.2 0.2 {}
T {29 ohm, Q about 40 at 800 MHz} 380 860 0 0 0.2 0.2 {}
T {parks off switch at vdd} 580 860 0 0 0.2 0.2 {}
T {small inverter, drives resistors only} 980 860 0 0 0.2 0.2 {}
T {bits 1 to 3 scale switch and caps together, so every bit keeps Q near 40} 380 1160 0 0 0.2 0.2 {}
T {The divider is not switched by en, because its 65 kHz pole needs about 15 us to settle and band search starts 1 us after enable. The precharge below settles it before then.} 1580 460 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=vtune}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=band0}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=band1}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=band2}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=band3}
C {ipin.sym} -400 10 0 0 {name=p8 lab=en}
C {iopin.sym} -400 40 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 70 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.25 W=800 nf=160 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=outn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=source}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=0.25 W=800 nf=160 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=outp}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=source}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R1 W=5.73 L=3.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=source}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l12 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=en}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1 model=cap_mim_m3_1 W=45.4 L=45.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l16 lab=outp}
C {lab_pin.sym} 800 30 0 0 {name=l17 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C2 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 0 430 0 0 {name=l19 lab=varp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=C3 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l20 lab=outn}
C {lab_pin.sym} 200 430 0 0 {name=l21 lab=varn}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M4 L=0.5 W=5 nf=1 mult=70 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l22 lab=vtune}
C {lab_pin.sym} 380 400 0 0 {name=l23 lab=varp}
C {lab_pin.sym} 420 430 0 0 {name=l24 lab=vtune}
C {lab_pin.sym} 420 400 0 0 {name=l25 lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M5 L=0.5 W=5 nf=1 mult=70 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l26 lab=vtune}
C {lab_pin.sym} 580 400 0 0 {name=l27 lab=varn}
C {lab_pin.sym} 620 430 0 0 {name=l28 lab=vtune}
C {lab_pin.sym} 620 400 0 0 {name=l29 lab=vtune}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=R2 W=0.35 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 0 0 {name=l30 lab=vbias}
C {lab_pin.sym} 800 430 0 0 {name=l31 lab=varp}
C {lab_pin.sym} 780 400 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 400 0 0 {name=R3 W=0.35 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 370 0 0 {name=l33 lab=vbias}
C {lab_pin.sym} 1000 430 0 0 {name=l34 lab=varn}
C {lab_pin.sym} 980 400 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=R4 W=0.35 L=141 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 370 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 1200 430 0 0 {name=l37 lab=vbias}
C {lab_pin.sym} 1180 400 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 400 0 0 {name=R5 W=0.35 L=223 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 370 0 0 {name=l39 lab=vbias}
C {lab_pin.sym} 1400 430 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 1380 400 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 400 0 0 {name=C4 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l46 lab=vbias}
C {lab_pin.sym} 1800 430 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C5 model=cap_mim_m3_1 W=12.5 L=12.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l48 lab=outp}
C {lab_pin.sym} 0 830 0 0 {name=l49 lab=bankp0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=C6 model=cap_mim_m3_1 W=12.5 L=12.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l50 lab=outn}
C {lab_pin.sym} 200 830 0 0 {name=l51 lab=bankn0}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M7 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l52 lab=bankp0}
C {lab_pin.sym} 380 800 0 0 {name=l53 lab=band0}
C {lab_pin.sym} 420 830 0 0 {name=l54 lab=bankn0}
C {lab_pin.sym} 420 800 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=R6 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 770 0 0 {name=l56 lab=nband0}
C {lab_pin.sym} 600 830 0 0 {name=l57 lab=bankp0}
C {lab_pin.sym} 580 800 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 800 0 0 {name=R7 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 770 0 0 {name=l59 lab=nband0}
C {lab_pin.sym} 800 830 0 0 {name=l60 lab=bankn0}
C {lab_pin.sym} 780 800 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 980 800 0 0 {name=l63 lab=band0}
C {lab_pin.sym} 1020 830 0 0 {name=l64 lab=nband0}
C {lab_pin.sym} 1020 800 0 0 {name=l65 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l66 lab=nband0}
C {lab_pin.sym} 1180 800 0 0 {name=l67 lab=band0}
C {lab_pin.sym} 1220 830 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C7 model=cap_mim_m3_1 W=12.5 L=12.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l70 lab=outp}
C {lab_pin.sym} 0 1230 0 0 {name=l71 lab=bankp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=C8 model=cap_mim_m3_1 W=12.5 L=12.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l72 lab=outn}
C {lab_pin.sym} 200 1230 0 0 {name=l73 lab=bankn1}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M10 L=0.15 W=32 nf=8 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l74 lab=bankp1}
C {lab_pin.sym} 380 1200 0 0 {name=l75 lab=band1}
C {lab_pin.sym} 420 1230 0 0 {name=l76 lab=bankn1}
C {lab_pin.sym} 420 1200 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 0 {name=R8 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1170 0 0 {name=l78 lab=nband1}
C {lab_pin.sym} 600 1230 0 0 {name=l79 lab=bankp1}
C {lab_pin.sym} 580 1200 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=R9 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1170 0 0 {name=l81 lab=nband1}
C {lab_pin.sym} 800 1230 0 0 {name=l82 lab=bankn1}
C {lab_pin.sym} 780 1200 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 980 1200 0 0 {name=l85 lab=band1}
C {lab_pin.sym} 1020 1230 0 0 {name=l86 lab=nband1}
C {lab_pin.sym} 1020 1200 0 0 {name=l87 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l88 lab=nband1}
C {lab_pin.sym} 1180 1200 0 0 {name=l89 lab=band1}
C {lab_pin.sym} 1220 1230 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=C9 model=cap_mim_m3_1 W=12.5 L=12.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l92 lab=outp}
C {lab_pin.sym} 0 1630 0 0 {name=l93 lab=bankp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1600 0 0 {name=C10 model=cap_mim_m3_1 W=12.5 L=12.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 200 1570 0 0 {name=l94 lab=outn}
C {lab_pin.sym} 200 1630 0 0 {name=l95 lab=bankn2}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=M13 L=0.15 W=32 nf=8 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l96 lab=bankp2}
C {lab_pin.sym} 380 1600 0 0 {name=l97 lab=band2}
C {lab_pin.sym} 420 1630 0 0 {name=l98 lab=bankn2}
C {lab_pin.sym} 420 1600 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1600 0 0 {name=R10 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1570 0 0 {name=l100 lab=nband2}
C {lab_pin.sym} 600 1630 0 0 {name=l101 lab=bankp2}
C {lab_pin.sym} 580 1600 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 1600 0 0 {name=R11 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1570 0 0 {name=l103 lab=nband2}
C {lab_pin.sym} 800 1630 0 0 {name=l104 lab=bankn2}
C {lab_pin.sym} 780 1600 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 980 1600 0 0 {name=l107 lab=band2}
C {lab_pin.sym} 1020 1630 0 0 {name=l108 lab=nband2}
C {lab_pin.sym} 1020 1600 0 0 {name=l109 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l110 lab=nband2}
C {lab_pin.sym} 1180 1600 0 0 {name=l111 lab=band2}
C {lab_pin.sym} 1220 1630 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 0 0 {name=C11 model=cap_mim_m3_1 W=12.5 L=12.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l114 lab=outp}
C {lab_pin.sym} 0 2030 0 0 {name=l115 lab=bankp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2000 0 0 {name=C12 model=cap_mim_m3_1 W=12.5 L=12.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 200 1970 0 0 {name=l116 lab=outn}
C {lab_pin.sym} 200 2030 0 0 {name=l117 lab=bankn3}
C {sky130_fd_pr/nfet_01v8.sym} 400 2000 0 0 {name=M16 L=0.15 W=32 nf=8 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l118 lab=bankp3}
C {lab_pin.sym} 380 2000 0 0 {name=l119 lab=band3}
C {lab_pin.sym} 420 2030 0 0 {name=l120 lab=bankn3}
C {lab_pin.sym} 420 2000 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 2000 0 0 {name=R12 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1970 0 0 {name=l122 lab=nband3}
C {lab_pin.sym} 600 2030 0 0 {name=l123 lab=bankp3}
C {lab_pin.sym} 580 2000 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 2000 0 0 {name=R13 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1970 0 0 {name=l125 lab=nband3}
C {lab_pin.sym} 800 2030 0 0 {name=l126 lab=bankn3}
C {lab_pin.sym} 780 2000 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2000 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 980 2000 0 0 {name=l129 lab=band3}
C {lab_pin.sym} 1020 2030 0 0 {name=l130 lab=nband3}
C {lab_pin.sym} 1020 2000 0 0 {name=l131 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l132 lab=nband3}
C {lab_pin.sym} 1180 2000 0 0 {name=l133 lab=band3}
C {lab_pin.sym} 1220 2030 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1220 2000 0 0 {name=l135 lab=vss}
T {wire loads} 2200 280 0 0 0.3 0.3 {}
T {Wire loads are estimates at 0.1 fF/um of route, lvs_ignore so that extraction replaces them.} 2200 320 0 0 0.2 0.2 {}
C {capa.sym} 2200 400 0 0 {name=CW1 m=1 value=20f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2200 370 0 0 {name=lw1a lab=outp}
C {lab_pin.sym} 2200 430 0 0 {name=lw1b lab=vss}
T {tank bus, 200 um} 2220 440 0 0 0.15 0.15 {}
C {capa.sym} 2500 400 0 0 {name=CW2 m=1 value=20f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2500 370 0 0 {name=lw2a lab=outn}
C {lab_pin.sym} 2500 430 0 0 {name=lw2b lab=vss}
T {tank bus, 200 um} 2520 440 0 0 0.15 0.15 {}
C {capa.sym} 2800 400 0 0 {name=CW3 m=1 value=6f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2800 370 0 0 {name=lw3a lab=varp}
C {lab_pin.sym} 2800 430 0 0 {name=lw3b lab=vss}
T {C2 to varactors, 60 um} 2820 440 0 0 0.15 0.15 {}
C {capa.sym} 3100 400 0 0 {name=CW4 m=1 value=6f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3100 370 0 0 {name=lw4a lab=varn}
C {lab_pin.sym} 3100 430 0 0 {name=lw4b lab=vss}
T {C3 to varactors, 60 um} 3120 440 0 0 0.15 0.15 {}
C {capa.sym} 3400 400 0 0 {name=CW5 m=1 value=6f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3400 370 0 0 {name=lw5a lab=vtune}
C {lab_pin.sym} 3400 430 0 0 {name=lw5b lab=vss}
T {varactor spine, 60 um} 3420 440 0 0 0.15 0.15 {}
C {capa.sym} 3700 400 0 0 {name=CW6 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3700 370 0 0 {name=lw6a lab=source}
C {lab_pin.sym} 3700 430 0 0 {name=lw6b lab=vss}
T {pair source strap, 100 um} 3720 440 0 0 0.15 0.15 {}
C {capa.sym} 2200 600 0 0 {name=CW7 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2200 570 0 0 {name=lw7a lab=bankp0}
C {lab_pin.sym} 2200 630 0 0 {name=lw7b lab=vss}
T {cap to switch, 30 um} 2220 640 0 0 0.15 0.15 {}
C {capa.sym} 2500 600 0 0 {name=CW8 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2500 570 0 0 {name=lw8a lab=bankn0}
C {lab_pin.sym} 2500 630 0 0 {name=lw8b lab=vss}
T {cap to switch, 30 um} 2520 640 0 0 0.15 0.15 {}
C {capa.sym} 2800 600 0 0 {name=CW9 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2800 570 0 0 {name=lw9a lab=bankp1}
C {lab_pin.sym} 2800 630 0 0 {name=lw9b lab=vss}
T {cap to switch, 30 um} 2820 640 0 0 0.15 0.15 {}
C {capa.sym} 3100 600 0 0 {name=CW10 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3100 570 0 0 {name=lw10a lab=bankn1}
C {lab_pin.sym} 3100 630 0 0 {name=lw10b lab=vss}
T {cap to switch, 30 um} 3120 640 0 0 0.15 0.15 {}
C {capa.sym} 3400 600 0 0 {name=CW11 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3400 570 0 0 {name=lw11a lab=bankp2}
C {lab_pin.sym} 3400 630 0 0 {name=lw11b lab=vss}
T {cap to switch, 40 um} 3420 640 0 0 0.15 0.15 {}
C {capa.sym} 3700 600 0 0 {name=CW12 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3700 570 0 0 {name=lw12a lab=bankn2}
C {lab_pin.sym} 3700 630 0 0 {name=lw12b lab=vss}
T {cap to switch, 40 um} 3720 640 0 0 0.15 0.15 {}
C {capa.sym} 2200 800 0 0 {name=CW13 m=1 value=6f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2200 770 0 0 {name=lw13a lab=bankp3}
C {lab_pin.sym} 2200 830 0 0 {name=lw13b lab=vss}
T {cap to switch, 60 um} 2220 840 0 0 0.15 0.15 {}
C {capa.sym} 2500 800 0 0 {name=CW14 m=1 value=6f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2500 770 0 0 {name=lw14a lab=bankn3}
C {lab_pin.sym} 2500 830 0 0 {name=lw14b lab=vss}
T {cap to switch, 60 um} 2520 840 0 0 0.15 0.15 {}
C {capa.sym} 2800 800 0 0 {name=CW15 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2800 770 0 0 {name=lw15a lab=vbias}
C {lab_pin.sym} 2800 830 0 0 {name=lw15b lab=vss}
T {divider to R2 and R3, 50 um} 2820 840 0 0 0.15 0.15 {}
C {capa.sym} 3100 800 0 0 {name=CW16 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3100 770 0 0 {name=lw16a lab=replica}
C {lab_pin.sym} 3100 830 0 0 {name=lw16b lab=vss}
T {replica to M21, 30 um} 3120 840 0 0 0.15 0.15 {}
T {varactor bias precharge, on while en is low} 1580 760 0 0 0.3 0.3 {}
T {header, 38 ohm at tt} 1580 960 0 0 0.2 0.2 {}
T {R4 and R5 at 1/24 of their resistance and 2.9 times their area, lengths set for the heads, 118 uA at tt while en is low} 1780 960 0 0 0.2 0.2 {}
T {always on, 64 ohm, near 1.6 times the header as R5 is to R4} 1580 1260 0 0 0.2 0.2 {}
T {about 700 ohm, 0.2 mV of charge at en rising} 1780 1260 0 0 0.2 0.2 {}
T {While en is low the replica drives vbias through M21 and settles it with a time constant of 130 ns against 2.6 us for R4 and R5 alone. With en high the replica side of M21 sits at 0 V and its gate 0.7 V above vbias, so it adds no current or noise. The replica and the divider differ by 1.85 mV sigma at tt, mostly from the mismatch of R4 and R5 themselves.} 1580 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=M19 L=0.15 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l300 lab=vdd}
C {lab_pin.sym} 1580 900 0 0 {name=l301 lab=en}
C {lab_pin.sym} 1620 930 0 0 {name=l302 lab=replica_top}
C {lab_pin.sym} 1620 900 0 0 {name=l303 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1800 900 0 0 {name=R14 W=2.85 L=50.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 870 0 0 {name=l304 lab=replica_top}
C {lab_pin.sym} 1800 930 0 0 {name=l305 lab=replica}
C {lab_pin.sym} 1780 900 0 0 {name=l306 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 900 0 0 {name=R15 W=2.85 L=80.26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 870 0 0 {name=l307 lab=replica}
C {lab_pin.sym} 2000 930 0 0 {name=l308 lab=replica_bottom}
C {lab_pin.sym} 1980 900 0 0 {name=l309 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=M20 L=0.15 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l310 lab=replica_bottom}
C {lab_pin.sym} 1580 1200 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 1620 1230 0 0 {name=l312 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l313 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=M21 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l314 lab=replica}
C {lab_pin.sym} 1780 1200 0 0 {name=l315 lab=en}
C {lab_pin.sym} 1820 1230 0 0 {name=l316 lab=vbias}
C {lab_pin.sym} 1820 1200 0 0 {name=l317 lab=vdd}
