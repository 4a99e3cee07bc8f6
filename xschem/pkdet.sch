v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Peak detector that compares each trim code's peak with the best one held so far} -400 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=sample}
C {ipin.sym} -400 120 0 0 {name=p4 lab=clear}
C {ipin.sym} -400 160 0 0 {name=p5 lab=en}
C {ipin.sym} -400 200 0 0 {name=p6 lab=nbias}
C {opin.sym} -300 240 0 0 {name=p7 lab=pk_hi}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vss}
T {enable and local bias} -40 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=en_b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l9 lab=bias_p}
C {lab_pin.sym} 180 200 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 220 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l12 lab=vss}
T {10 uA copy, never switched, so nbias sees no step} 160 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=bias_p}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=bias_p}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=bias_c}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=en_b}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=bias_p}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l21 lab=bias_p}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=en}
C {lab_pin.sym} 420 230 0 0 {name=l23 lab=bias_c}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=en}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=bias_c}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vdd}
T {bias_c follows bias_p when enabled, vdd when not} 360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l30 lab=bias_c}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l32 lab=bias_c}
C {lab_pin.sym} 1020 30 0 0 {name=l33 lab=nlocal}
C {lab_pin.sym} 1020 0 0 0 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l35 lab=nlocal}
C {lab_pin.sym} 980 200 0 0 {name=l36 lab=nlocal}
C {lab_pin.sym} 1020 230 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l38 lab=vss}
T {local diode, a unit of the sinks} 960 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l39 lab=nlocal}
C {lab_pin.sym} 1180 200 0 0 {name=l40 lab=en_b}
C {lab_pin.sym} 1220 230 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l43 lab=nlocal}
C {lab_pin.sym} 1400 230 0 0 {name=l44 lab=vss}
T {0.8 pF, holds nlocal against the tail's steps} 1360 260 0 0 0.2 0.2 {}
T {pre-amp} 2160 -160 0 0 0.3 0.3 {}
T {about 7 fF on the tank a side} 2160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M11 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l45 lab=amp_n}
C {lab_pin.sym} 2180 0 0 0 {name=l46 lab=inp}
C {lab_pin.sym} 2220 30 0 0 {name=l47 lab=amp_tail}
C {lab_pin.sym} 2220 0 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M12 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l49 lab=amp_p}
C {lab_pin.sym} 2380 0 0 0 {name=l50 lab=inn}
C {lab_pin.sym} 2420 30 0 0 {name=l51 lab=amp_tail}
C {lab_pin.sym} 2420 0 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=M13 L=0.5 W=1 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l53 lab=amp_tail}
C {lab_pin.sym} 2280 200 0 0 {name=l54 lab=nlocal}
C {lab_pin.sym} 2320 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2320 200 0 0 {name=l56 lab=vss}
T {120 uA, 12 units} 2240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2600 0 0 0 {name=R1 L=10 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2600 30 0 0 {name=l58 lab=amp_p}
C {lab_pin.sym} 2580 0 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2800 0 0 0 {name=R2 L=10 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 2800 30 0 0 {name=l61 lab=amp_n}
C {lab_pin.sym} 2780 0 0 0 {name=l62 lab=vss}
T {gain 2.4 at 4 GHz, cap limited} 2560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 0 0 0 {name=R3 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 -30 0 0 {name=l63 lab=amp_cm}
C {lab_pin.sym} 3000 30 0 0 {name=l64 lab=amp_p}
C {lab_pin.sym} 2980 0 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 0 0 0 {name=R4 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3200 -30 0 0 {name=l66 lab=amp_cm}
C {lab_pin.sym} 3200 30 0 0 {name=l67 lab=amp_n}
C {lab_pin.sym} 3180 0 0 0 {name=l68 lab=vss}
T {56k, light load on the outputs} 2960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 0 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3400 -30 0 0 {name=l69 lab=amp_cm}
C {lab_pin.sym} 3400 30 0 0 {name=l70 lab=vss}
T {peak and replica followers} 1600 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M14 L=0.25 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l72 lab=amp_p}
C {lab_pin.sym} 1620 430 0 0 {name=l73 lab=pk}
C {lab_pin.sym} 1620 400 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M15 L=0.25 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=l76 lab=amp_n}
C {lab_pin.sym} 1820 430 0 0 {name=l77 lab=pk}
C {lab_pin.sym} 1820 400 0 0 {name=l78 lab=vss}
T {weak inversion, 1 um2 against offset} 1560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=M16 L=0.25 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1980 400 0 0 {name=l80 lab=amp_cm}
C {lab_pin.sym} 2020 430 0 0 {name=l81 lab=rep}
C {lab_pin.sym} 2020 400 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=M17 L=0.25 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2180 400 0 0 {name=l84 lab=amp_cm}
C {lab_pin.sym} 2220 430 0 0 {name=l85 lab=rep}
C {lab_pin.sym} 2220 400 0 0 {name=l86 lab=vss}
T {replica matches the peak pair} 1960 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l87 lab=pk}
C {lab_pin.sym} 1600 630 0 0 {name=l88 lab=vss}
T {1 pF, about 1 mV ripple} 1560 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 600 0 0 {name=C5 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 570 0 0 {name=l89 lab=rep}
C {lab_pin.sym} 2200 630 0 0 {name=l90 lab=vss}
T {margin tap} -40 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 400 0 0 {name=R5 L=2.4 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l91 lab=pk}
C {lab_pin.sym} 0 430 0 0 {name=l92 lab=tap_c}
C {lab_pin.sym} -20 400 0 0 {name=l93 lab=vss}
T {margin between codes and floor, about 4 mV} -40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M18 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l94 lab=tap_c}
C {lab_pin.sym} 180 400 0 0 {name=l95 lab=nlocal}
C {lab_pin.sym} 220 430 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 400 0 0 {name=R6 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 370 0 0 {name=l98 lab=tap_c}
C {lab_pin.sym} 400 430 0 0 {name=l99 lab=cmp}
C {lab_pin.sym} 380 400 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=C6 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l101 lab=cmp}
C {lab_pin.sym} 600 430 0 0 {name=l102 lab=vss}
T {5 ns, filters the ripple} 360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M19 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l103 lab=rep}
C {lab_pin.sym} 780 400 0 0 {name=l104 lab=nlocal}
C {lab_pin.sym} 820 430 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l106 lab=vss}
T {hold of the best peak} -40 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l108 lab=sample}
C {lab_pin.sym} 20 830 0 0 {name=l109 lab=sample_b}
C {lab_pin.sym} 20 800 0 0 {name=l110 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l111 lab=sample_b}
C {lab_pin.sym} -20 1000 0 0 {name=l112 lab=sample}
C {lab_pin.sym} 20 1030 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 180 800 0 0 {name=l116 lab=clear}
C {lab_pin.sym} 220 830 0 0 {name=l117 lab=clear_b}
C {lab_pin.sym} 220 800 0 0 {name=l118 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l119 lab=clear_b}
C {lab_pin.sym} 180 1000 0 0 {name=l120 lab=clear}
C {lab_pin.sym} 220 1030 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M24 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l123 lab=pk}
C {lab_pin.sym} 380 800 0 0 {name=l124 lab=sample}
C {lab_pin.sym} 420 830 0 0 {name=l125 lab=hold}
C {lab_pin.sym} 420 800 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=M25 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l127 lab=hold}
C {lab_pin.sym} 380 1000 0 0 {name=l128 lab=sample_b}
C {lab_pin.sym} 420 1030 0 0 {name=l129 lab=pk}
C {lab_pin.sym} 420 1000 0 0 {name=l130 lab=vdd}
T {loads 2 pF within 10 ns} 360 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M26 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l131 lab=rep}
C {lab_pin.sym} 580 800 0 0 {name=l132 lab=clear}
C {lab_pin.sym} 620 830 0 0 {name=l133 lab=hold}
C {lab_pin.sym} 620 800 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=M27 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l135 lab=hold}
C {lab_pin.sym} 580 1000 0 0 {name=l136 lab=clear_b}
C {lab_pin.sym} 620 1030 0 0 {name=l137 lab=rep}
C {lab_pin.sym} 620 1000 0 0 {name=l138 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=C7 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l139 lab=hold}
C {lab_pin.sym} 800 930 0 0 {name=l140 lab=vss}
T {2 pF, so the comparator's drain swing moves it by under 0.3 mV} 760 960 0 0 0.2 0.2 {}
T {static comparator, pmos input for the low common mode at slow and cold} 1000 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=M28 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1080 800 0 0 {name=l142 lab=bias_c}
C {lab_pin.sym} 1120 830 0 0 {name=l143 lab=ctail}
C {lab_pin.sym} 1120 800 0 0 {name=l144 lab=vdd}
T {20 uA} 1060 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1000 0 0 {name=M29 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l145 lab=ctail}
C {lab_pin.sym} 980 1000 0 0 {name=l146 lab=cmp}
C {lab_pin.sym} 1020 1030 0 0 {name=l147 lab=d1}
C {lab_pin.sym} 1020 1000 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1000 0 0 {name=M30 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l149 lab=ctail}
C {lab_pin.sym} 1180 1000 0 0 {name=l150 lab=hold}
C {lab_pin.sym} 1220 1030 0 0 {name=l151 lab=d2}
C {lab_pin.sym} 1220 1000 0 0 {name=l152 lab=vdd}
T {low threshold for headroom at 1.71 V and -40 C, 64 um2 for 2.3 mV offset sigma at tt} 960 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=M31 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l153 lab=d1}
C {lab_pin.sym} 980 1200 0 0 {name=l154 lab=d1}
C {lab_pin.sym} 1020 1230 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M32 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l157 lab=d2}
C {lab_pin.sym} 1180 1200 0 0 {name=l158 lab=d1}
C {lab_pin.sym} 1220 1230 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l160 lab=vss}
T {long mirror, its offset counts in full} 960 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=M33 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1380 1000 0 0 {name=l162 lab=bias_c}
C {lab_pin.sym} 1420 1030 0 0 {name=l163 lab=o2}
C {lab_pin.sym} 1420 1000 0 0 {name=l164 lab=vdd}
T {10 uA} 1360 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=M34 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l165 lab=o2}
C {lab_pin.sym} 1380 1200 0 0 {name=l166 lab=d2}
C {lab_pin.sym} 1420 1230 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1420 1200 0 0 {name=l168 lab=vss}
T {short, trips low on d2 so a pass comes quickly} 1360 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=M35 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 1580 1000 0 0 {name=l170 lab=o2}
C {lab_pin.sym} 1620 1030 0 0 {name=l171 lab=pk_hi}
C {lab_pin.sym} 1620 1000 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l173 lab=pk_hi}
C {lab_pin.sym} 1580 1200 0 0 {name=l174 lab=o2}
C {lab_pin.sym} 1620 1230 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l176 lab=vss}
T {drives the logic input} 1560 1260 0 0 0.2 0.2 {}
