v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable and local bias line} -660 -380 0 0 0.3 0.3 {}
T {pre-generator} -340 -120 0 0 0.3 0.3 {}
T {ILO pair} 80 -120 0 0 0.3 0.3 {}
T {trim bank, trim2 is the MSB} 560 -320 0 0 0.3 0.3 {}
T {fast edges on enb} -560 -300 0 0 0.2 0.2 {}
T {holds bias low when en low} -560 50 0 0 0.2 0.2 {}
T {wide for sharp switching, 52 fF gate} -400 40 0 0 0.2 0.2 {}
T {2.3 mA, 200 x 10 uA units} -160 170 0 0 0.2 0.2 {}
T {loop gain 0.74 to 0.77 at ff and 0.59 to 0.63 at tt, L=0.25 so gm follows the tail} 280 40 0 0 0.2 0.2 {}
T {even-harmonic resistor, 125 ohm, shorter for tail headroom at ss} 230 120 0 0 0.2 0.2 {}
T {0.66 mA at code 0, 66 units} 240 270 0 0 0.2 0.2 {}
T {sets 4.4 GHz at code 0 at tt} 470 0 0 0 0.2 0.2 {}
T {LSB step 90 to 135 MHz} 620 -150 0 0 0.2 0.2 {}
T {Ron small against coil loss} 620 40 0 0 0.2 0.2 {}
T {weak, biases bank nodes} 770 260 0 0 0.2 0.2 {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -900 -370 0 0 {name=p2 lab=inn}
C {iopin.sym} -900 -340 0 0 {name=p3 lab=tankp}
C {iopin.sym} -900 -310 0 0 {name=p4 lab=tankn}
C {ipin.sym} -900 -280 0 0 {name=p5 lab=trim0}
C {ipin.sym} -900 -250 0 0 {name=p6 lab=trim1}
C {ipin.sym} -900 -220 0 0 {name=p7 lab=trim2}
C {ipin.sym} -900 -190 0 0 {name=p8 lab=en}
C {ipin.sym} -900 -160 0 0 {name=p9 lab=nbias}
C {iopin.sym} -900 -130 0 0 {name=p10 lab=vdd}
C {iopin.sym} -900 -100 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 -300 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -620 -300 0 0 {name=l2 lab=en}
C {lab_pin.sym} -580 -270 0 0 {name=l3 lab=enb}
C {lab_pin.sym} -580 -300 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 -200 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -230 0 0 {name=l5 lab=enb}
C {lab_pin.sym} -620 -200 0 0 {name=l6 lab=en}
C {lab_pin.sym} -580 -170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -580 -200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 50 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 20 0 0 {name=l13 lab=bias}
C {lab_pin.sym} -620 50 0 0 {name=l14 lab=enb}
C {lab_pin.sym} -580 80 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -580 50 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=M1 L=0.15 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l17 lab=tankp}
C {lab_pin.sym} -320 0 0 0 {name=l18 lab=inp}
C {lab_pin.sym} -280 30 0 0 {name=l19 lab=pg_tail}
C {lab_pin.sym} -280 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -150 0 0 0 {name=M2 L=0.15 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -130 -30 0 0 {name=l21 lab=tankn}
C {lab_pin.sym} -170 0 0 0 {name=l22 lab=inn}
C {lab_pin.sym} -130 30 0 0 {name=l23 lab=pg_tail}
C {lab_pin.sym} -130 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 150 0 0 {name=M3 L=0.5 W=20 nf=20 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 120 0 0 {name=l25 lab=pg_tail}
C {lab_pin.sym} -220 150 0 0 {name=l26 lab=bias}
C {lab_pin.sym} -180 180 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -180 150 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M5 L=0.25 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l29 lab=tankp}
C {lab_pin.sym} 80 0 0 0 {name=l30 lab=tankn}
C {lab_pin.sym} 120 30 0 0 {name=l31 lab=ilo_source}
C {lab_pin.sym} 120 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M6 L=0.25 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l33 lab=tankn}
C {lab_pin.sym} 230 0 0 0 {name=l34 lab=tankp}
C {lab_pin.sym} 270 30 0 0 {name=l35 lab=ilo_source}
C {lab_pin.sym} 270 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 130 0 0 {name=R1 L=0.93 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 200 100 0 0 {name=l37 lab=ilo_source}
C {lab_pin.sym} 200 160 0 0 {name=l38 lab=ilo_tail}
C {lab_pin.sym} 180 130 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=M7 L=0.5 W=11 nf=11 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l40 lab=ilo_tail}
C {lab_pin.sym} 180 250 0 0 {name=l41 lab=bias}
C {lab_pin.sym} 220 280 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 220 250 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 0 0 0 {name=C1 model=cap_mim_m3_1 W=21.85 L=21.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 -30 0 0 {name=l44 lab=tankp}
C {lab_pin.sym} 450 30 0 0 {name=l45 lab=tankn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -100 0 0 {name=C10 model=cap_mim_m3_1 W=9.6 L=9.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l46 lab=tankp}
C {lab_pin.sym} 600 -70 0 0 {name=l47 lab=bank_p0}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M10 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l48 lab=bank_p0}
C {lab_pin.sym} 580 0 0 0 {name=l49 lab=trim0}
C {lab_pin.sym} 620 30 0 0 {name=l50 lab=bank_n0}
C {lab_pin.sym} 620 0 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=C11 model=cap_mim_m3_1 W=9.6 L=9.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l52 lab=bank_n0}
C {lab_pin.sym} 600 130 0 0 {name=l53 lab=tankn}
C {sky130_fd_pr/nfet_01v8.sym} 750 -100 0 0 {name=M11 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -130 0 0 {name=l54 lab=bank_p0}
C {lab_pin.sym} 730 -100 0 0 {name=l55 lab=trim0}
C {lab_pin.sym} 770 -70 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 770 -100 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 -200 0 0 {name=M12 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -230 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 730 -200 0 0 {name=l59 lab=trim0}
C {lab_pin.sym} 770 -170 0 0 {name=l60 lab=bank_p0}
C {lab_pin.sym} 770 -200 0 0 {name=l61 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 100 0 0 {name=M13 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 70 0 0 {name=l62 lab=bank_n0}
C {lab_pin.sym} 730 100 0 0 {name=l63 lab=trim0}
C {lab_pin.sym} 770 130 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 770 100 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 200 0 0 {name=M14 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 170 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 730 200 0 0 {name=l67 lab=trim0}
C {lab_pin.sym} 770 230 0 0 {name=l68 lab=bank_n0}
C {lab_pin.sym} 770 200 0 0 {name=l69 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -100 0 0 {name=C12 model=cap_mim_m3_1 W=9.6 L=9.6 MF=2 spiceprefix=X}
C {lab_pin.sym} 900 -130 0 0 {name=l70 lab=tankp}
C {lab_pin.sym} 900 -70 0 0 {name=l71 lab=bank_p1}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M15 L=0.15 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l72 lab=bank_p1}
C {lab_pin.sym} 880 0 0 0 {name=l73 lab=trim1}
C {lab_pin.sym} 920 30 0 0 {name=l74 lab=bank_n1}
C {lab_pin.sym} 920 0 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 0 0 {name=C13 model=cap_mim_m3_1 W=9.6 L=9.6 MF=2 spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l76 lab=bank_n1}
C {lab_pin.sym} 900 130 0 0 {name=l77 lab=tankn}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -100 0 0 {name=M16 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -130 0 0 {name=l78 lab=bank_p1}
C {lab_pin.sym} 1030 -100 0 0 {name=l79 lab=trim1}
C {lab_pin.sym} 1070 -70 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1070 -100 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -200 0 0 {name=M17 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -230 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1030 -200 0 0 {name=l83 lab=trim1}
C {lab_pin.sym} 1070 -170 0 0 {name=l84 lab=bank_p1}
C {lab_pin.sym} 1070 -200 0 0 {name=l85 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1050 100 0 0 {name=M18 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 70 0 0 {name=l86 lab=bank_n1}
C {lab_pin.sym} 1030 100 0 0 {name=l87 lab=trim1}
C {lab_pin.sym} 1070 130 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 1070 100 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1050 200 0 0 {name=M19 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 170 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1030 200 0 0 {name=l91 lab=trim1}
C {lab_pin.sym} 1070 230 0 0 {name=l92 lab=bank_n1}
C {lab_pin.sym} 1070 200 0 0 {name=l93 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -100 0 0 {name=C14 model=cap_mim_m3_1 W=9.6 L=9.6 MF=4 spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 0 {name=l94 lab=tankp}
C {lab_pin.sym} 1200 -70 0 0 {name=l95 lab=bank_p2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M24 L=0.15 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l96 lab=bank_p2}
C {lab_pin.sym} 1180 0 0 0 {name=l97 lab=trim2}
C {lab_pin.sym} 1220 30 0 0 {name=l98 lab=bank_n2}
C {lab_pin.sym} 1220 0 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=C15 model=cap_mim_m3_1 W=9.6 L=9.6 MF=4 spiceprefix=X}
C {lab_pin.sym} 1200 70 0 0 {name=l100 lab=bank_n2}
C {lab_pin.sym} 1200 130 0 0 {name=l101 lab=tankn}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -100 0 0 {name=M25 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -130 0 0 {name=l102 lab=bank_p2}
C {lab_pin.sym} 1330 -100 0 0 {name=l103 lab=trim2}
C {lab_pin.sym} 1370 -70 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 1370 -100 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -200 0 0 {name=M26 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -230 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 1330 -200 0 0 {name=l107 lab=trim2}
C {lab_pin.sym} 1370 -170 0 0 {name=l108 lab=bank_p2}
C {lab_pin.sym} 1370 -200 0 0 {name=l109 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1350 100 0 0 {name=M27 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 70 0 0 {name=l110 lab=bank_n2}
C {lab_pin.sym} 1330 100 0 0 {name=l111 lab=trim2}
C {lab_pin.sym} 1370 130 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1370 100 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1350 200 0 0 {name=M28 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 170 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1330 200 0 0 {name=l115 lab=trim2}
C {lab_pin.sym} 1370 230 0 0 {name=l116 lab=bank_n2}
C {lab_pin.sym} 1370 200 0 0 {name=l117 lab=vdd}
T {tail code table} 60 380 0 0 0.3 0.3 {}
T {The tail steps with the trim code because the coil's Rp falls at the low end of the span. 8, 16 and 32 units hold the loop gain within 2 % over the eight codes at ff.} 60 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 550 0 0 {name=M42 L=0.5 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 520 0 0 {name=l134 lab=unit_d0}
C {lab_pin.sym} 380 550 0 0 {name=l135 lab=bias}
C {lab_pin.sym} 420 580 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 420 550 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 550 0 0 {name=M43 L=0.5 W=16 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 520 0 0 {name=l154 lab=unit_d1}
C {lab_pin.sym} 780 550 0 0 {name=l155 lab=bias}
C {lab_pin.sym} 820 580 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 820 550 0 0 {name=l157 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 550 0 0 {name=M44 L=0.5 W=32 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 520 0 0 {name=l174 lab=unit_d2}
C {lab_pin.sym} 1180 550 0 0 {name=l175 lab=bias}
C {lab_pin.sym} 1220 580 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 1220 550 0 0 {name=l177 lab=vss}
T {drain switches, width in step with the unit, under 50 mV} 200 650 0 0 0.2 0.2 {}
T {same unit as M7, gate always on bias} 350 650 0 0 0.2 0.2 {}
T {wire loads} 60 720 0 0 0.3 0.3 {}
T {Tank nets run about 150 um on wide top metal to the pairs, the bank and C1.} 60 750 0 0 0.2 0.2 {}
C {capa.sym} 100 820 0 0 {name=C20 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 100 790 0 0 {name=l178 lab=tankp}
C {lab_pin.sym} 100 850 0 0 {name=l179 lab=vss}
C {capa.sym} 200 820 0 0 {name=C21 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 200 790 0 0 {name=l180 lab=tankn}
C {lab_pin.sym} 200 850 0 0 {name=l181 lab=vss}
T {bank nodes, 20 um each} 300 880 0 0 0.2 0.2 {}
C {capa.sym} 300 820 0 0 {name=C22 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 300 790 0 0 {name=l182 lab=bank_p0}
C {lab_pin.sym} 300 850 0 0 {name=l183 lab=vss}
C {capa.sym} 400 820 0 0 {name=C23 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 400 790 0 0 {name=l184 lab=bank_n0}
C {lab_pin.sym} 400 850 0 0 {name=l185 lab=vss}
C {capa.sym} 500 820 0 0 {name=C24 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 500 790 0 0 {name=l186 lab=bank_p1}
C {lab_pin.sym} 500 850 0 0 {name=l187 lab=vss}
C {capa.sym} 600 820 0 0 {name=C25 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 600 790 0 0 {name=l188 lab=bank_n1}
C {lab_pin.sym} 600 850 0 0 {name=l189 lab=vss}
C {capa.sym} 700 820 0 0 {name=C26 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 700 790 0 0 {name=l190 lab=bank_p2}
C {lab_pin.sym} 700 850 0 0 {name=l191 lab=vss}
C {capa.sym} 800 820 0 0 {name=C27 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 800 790 0 0 {name=l192 lab=bank_n2}
C {lab_pin.sym} 800 850 0 0 {name=l193 lab=vss}
T {tail and source nodes} 900 880 0 0 0.2 0.2 {}
C {capa.sym} 900 820 0 0 {name=C28 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 900 790 0 0 {name=l194 lab=ilo_source}
C {lab_pin.sym} 900 850 0 0 {name=l195 lab=vss}
C {capa.sym} 1000 820 0 0 {name=C29 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1000 790 0 0 {name=l196 lab=ilo_tail}
C {lab_pin.sym} 1000 850 0 0 {name=l197 lab=vss}
C {capa.sym} 1100 820 0 0 {name=C30 m=1 value=8f lvs_ignore=open}
C {lab_pin.sym} 1100 790 0 0 {name=l198 lab=pg_tail}
C {lab_pin.sym} 1100 850 0 0 {name=l199 lab=vss}
C {capa.sym} 1200 820 0 0 {name=C31 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1200 790 0 0 {name=l200 lab=bias}
C {lab_pin.sym} 1200 850 0 0 {name=l201 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 -1000 0 0 {name=MC L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -1030 0 0 {name=l900 lab=pc}
C {lab_pin.sym} -620 -1000 0 0 {name=l901 lab=nbias}
C {lab_pin.sym} -580 -970 0 0 {name=l902 lab=vss}
C {lab_pin.sym} -580 -1000 0 0 {name=l903 lab=vss}
T {The ILFM's tails sit on their own line, bias, fed from a 10 uA copy that is never switched,} -660 -1140 0 0 0.2 0.2 {}
T {so en moves only bias and never nbias. The trim units keep their gates on bias and switch at their drains.} -660 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -1000 0 0 {name=MCP L=1 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -1030 0 0 {name=l904 lab=vdd}
C {lab_pin.sym} -420 -1000 0 0 {name=l905 lab=pc}
C {lab_pin.sym} -380 -970 0 0 {name=l906 lab=pc}
C {lab_pin.sym} -380 -1000 0 0 {name=l907 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 -1000 0 0 {name=MCM L=1 W=25 nf=4 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -1030 0 0 {name=l908 lab=vdd}
C {lab_pin.sym} -220 -1000 0 0 {name=l909 lab=pc}
C {lab_pin.sym} -180 -970 0 0 {name=l910 lab=pm}
C {lab_pin.sym} -180 -1000 0 0 {name=l911 lab=vdd}
T {40 uA charges bias in about 50 ns} -260 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=MLD L=0.5 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 0 {name=l912 lab=bias}
C {lab_pin.sym} -20 -1000 0 0 {name=l913 lab=bias}
C {lab_pin.sym} 20 -970 0 0 {name=l914 lab=vss}
C {lab_pin.sym} 20 -1000 0 0 {name=l915 lab=vss}
T {local diode, four units} -20 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -1000 0 0 {name=CL model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -1030 0 0 {name=l916 lab=bias}
C {lab_pin.sym} 200 -970 0 0 {name=l917 lab=vss}
T {1 pF against pg_tail kickback} 180 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 500 0 0 {name=MS0 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 470 0 0 {name=l918 lab=ilo_tail}
C {lab_pin.sym} 230 500 0 0 {name=l919 lab=trim0}
C {lab_pin.sym} 270 530 0 0 {name=l920 lab=unit_d0}
C {lab_pin.sym} 270 500 0 0 {name=l921 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 650 500 0 0 {name=MS1 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 470 0 0 {name=l922 lab=ilo_tail}
C {lab_pin.sym} 630 500 0 0 {name=l923 lab=trim1}
C {lab_pin.sym} 670 530 0 0 {name=l924 lab=unit_d1}
C {lab_pin.sym} 670 500 0 0 {name=l925 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 500 0 0 {name=MS2 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 470 0 0 {name=l926 lab=ilo_tail}
C {lab_pin.sym} 1030 500 0 0 {name=l927 lab=trim2}
C {lab_pin.sym} 1070 530 0 0 {name=l928 lab=unit_d2}
C {lab_pin.sym} 1070 500 0 0 {name=l929 lab=vss}
T {wide, so pc sits near nbias, 25 against 24 as in oscbuf} -440 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -800 0 0 {name=MSW L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -830 0 0 {name=l954 lab=pm}
C {lab_pin.sym} -220 -800 0 0 {name=l955 lab=enb}
C {lab_pin.sym} -180 -770 0 0 {name=l956 lab=bias}
C {lab_pin.sym} -180 -800 0 0 {name=l957 lab=vdd}
T {stops the 40 uA when off} -220 -740 0 0 0.2 0.2 {}
