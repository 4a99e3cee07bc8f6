v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML output buffer, ILO or oscillator input selected by mode} -400 -300 0 0 0.4 0.4 {}
T {two tuned pre-amplifiers ahead of the ILO pair} -400 -240 0 0 0.3 0.3 {}
T {mode decode} -40 -120 0 0 0.3 0.3 {}
T {logic only, minimum size} 40 240 0 0 0.2 0.2 {}
T {tail bias lines} 1600 -120 0 0 0.3 0.3 {}
T {holds the unused line low} 2040 40 0 0 0.2 0.2 {}
T {shared loads and input pairs} -40 520 0 0 0.3 0.3 {}
T {300 ohm, pole near 4 GHz} 40 640 0 0 0.2 0.2 {}
T {lvt W=36, gm and tail headroom} 440 640 0 0 0.2 0.2 {}
T {200 units of 10 uA, 2 mA} 640 840 0 0 0.2 0.2 {}
T {lvt, 5 um fingers, tail headroom} 1040 640 0 0 0.2 0.2 {}
T {200 units of 10 uA, 2 mA} 1240 840 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ilop}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ilon}
C {ipin.sym} -400 80 0 0 {name=p3 lab=oscp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=oscn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=mode}
C {ipin.sym} -400 200 0 0 {name=p6 lab=en}
C {ipin.sym} -400 240 0 0 {name=p7 lab=nbias}
C {opin.sym} -300 280 0 0 {name=p8 lab=outp}
C {opin.sym} -300 320 0 0 {name=p9 lab=outn}
C {iopin.sym} -300 330 0 0 {name=p12 lab=tune1_p}
C {iopin.sym} -300 340 0 0 {name=p13 lab=tune1_n}
C {iopin.sym} -300 350 0 0 {name=p14 lab=tune2_p}
C {iopin.sym} -300 355 0 0 {name=p15 lab=tune2_n}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 400 0 0 {name=p11 lab=vss}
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
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=mode}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=mode_b}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=mode_b}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=mode}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=mode}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=x5_mid}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l21 lab=x5_mid}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=en_b}
C {lab_pin.sym} 420 230 0 0 {name=l23 lab=sel_x5}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=sel_x5}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=mode}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=sel_x5}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=en_b}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=sel_x5}
C {lab_pin.sym} 820 30 0 0 {name=l35 lab=sel_x5_b}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l37 lab=sel_x5_b}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=sel_x5}
C {lab_pin.sym} 820 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=mode_b}
C {lab_pin.sym} 1020 30 0 0 {name=l43 lab=fb_mid}
C {lab_pin.sym} 1020 0 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l45 lab=fb_mid}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=en_b}
C {lab_pin.sym} 1020 230 0 0 {name=l47 lab=sel_fb}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l49 lab=sel_fb}
C {lab_pin.sym} 1180 0 0 0 {name=l50 lab=mode_b}
C {lab_pin.sym} 1220 30 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l53 lab=sel_fb}
C {lab_pin.sym} 1180 200 0 0 {name=l54 lab=en_b}
C {lab_pin.sym} 1220 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l58 lab=sel_fb}
C {lab_pin.sym} 1420 30 0 0 {name=l59 lab=sel_fb_b}
C {lab_pin.sym} 1420 0 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l61 lab=sel_fb_b}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=sel_fb}
C {lab_pin.sym} 1420 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l73 lab=gate_x5}
C {lab_pin.sym} 1980 0 0 0 {name=l74 lab=sel_x5_b}
C {lab_pin.sym} 2020 30 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l85 lab=gate_fb}
C {lab_pin.sym} 2180 0 0 0 {name=l86 lab=sel_fb_b}
C {lab_pin.sym} 2220 30 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=M23 L=0.15 W=36 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l89 lab=outn}
C {lab_pin.sym} 380 600 0 0 {name=l90 lab=tune2_p}
C {lab_pin.sym} 420 630 0 0 {name=l91 lab=src_x5}
C {lab_pin.sym} 420 600 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=M24 L=0.15 W=36 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 580 600 0 0 {name=l94 lab=tune2_n}
C {lab_pin.sym} 620 630 0 0 {name=l95 lab=src_x5}
C {lab_pin.sym} 620 600 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M25 L=0.5 W=10 nf=10 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l97 lab=src_x5}
C {lab_pin.sym} 580 800 0 0 {name=l98 lab=gate_x5}
C {lab_pin.sym} 620 830 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=M26 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l101 lab=fb_cas_n}
C {lab_pin.sym} 980 600 0 0 {name=l102 lab=oscp}
C {lab_pin.sym} 1020 630 0 0 {name=l103 lab=src_fb}
C {lab_pin.sym} 1020 600 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=M27 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l105 lab=fb_cas_p}
C {lab_pin.sym} 1180 600 0 0 {name=l106 lab=oscn}
C {lab_pin.sym} 1220 630 0 0 {name=l107 lab=src_fb}
C {lab_pin.sym} 1220 600 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M28 L=0.5 W=10 nf=10 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l109 lab=src_fb}
C {lab_pin.sym} 1180 800 0 0 {name=l110 lab=gate_fb}
C {lab_pin.sym} 1220 830 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 600 0 0 {name=R1 L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 0 630 0 0 {name=l114 lab=outp}
C {lab_pin.sym} -20 600 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 600 0 0 {name=R2 L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 200 570 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 200 630 0 0 {name=l117 lab=outn}
C {lab_pin.sym} 180 600 0 0 {name=l118 lab=vss}
T {tuned pre-amplifiers} -40 920 0 0 0.3 0.3 {}
T {wire load} 1040 1080 0 0 0.2 0.2 {}
C {xschem/outbuf_pre.sym} 200 1000 0 0 {name=x1}
C {lab_pin.sym} 140 960 0 0 {name=l119 lab=ilop}
C {lab_pin.sym} 140 980 0 0 {name=l120 lab=ilon}
C {lab_pin.sym} 260 960 0 0 {name=l121 lab=tune1_p}
C {lab_pin.sym} 260 980 0 0 {name=l122 lab=tune1_n}
C {lab_pin.sym} 140 1040 0 0 {name=l123 lab=gate_x5}
C {lab_pin.sym} 260 1020 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 260 1040 0 0 {name=l125 lab=vss}
C {xschem/outbuf_pre.sym} 600 1000 0 0 {name=x2}
C {lab_pin.sym} 540 960 0 0 {name=l126 lab=tune1_p}
C {lab_pin.sym} 540 980 0 0 {name=l127 lab=tune1_n}
C {lab_pin.sym} 660 960 0 0 {name=l128 lab=tune2_p}
C {lab_pin.sym} 660 980 0 0 {name=l129 lab=tune2_n}
C {lab_pin.sym} 540 1040 0 0 {name=l130 lab=gate_x5}
C {lab_pin.sym} 660 1020 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 660 1040 0 0 {name=l132 lab=vss}
C {capa.sym} 1000 1000 0 0 {name=C1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1000 970 0 0 {name=l133 lab=tune1_p}
C {lab_pin.sym} 1000 1030 0 0 {name=l134 lab=vss}
C {capa.sym} 1100 1000 0 0 {name=C2 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1100 970 0 0 {name=l135 lab=tune1_n}
C {lab_pin.sym} 1100 1030 0 0 {name=l136 lab=vss}
C {capa.sym} 1200 1000 0 0 {name=C3 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1200 970 0 0 {name=l137 lab=tune2_p}
C {lab_pin.sym} 1200 1030 0 0 {name=l138 lab=vss}
C {capa.sym} 1300 1000 0 0 {name=C4 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1300 970 0 0 {name=l139 lab=tune2_n}
C {lab_pin.sym} 1300 1030 0 0 {name=l140 lab=vss}
T {The output nets run about 60 um from the shared loads to the pins, 10 fF a side.} 1400 1080 0 0 0.2 0.2 {}
C {capa.sym} 1500 1000 0 0 {name=C5 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1500 970 0 0 {name=l141 lab=outp}
C {lab_pin.sym} 1500 1030 0 0 {name=l142 lab=vss}
C {capa.sym} 1600 1000 0 0 {name=C6 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1600 970 0 0 {name=l143 lab=outn}
C {lab_pin.sym} 1600 1030 0 0 {name=l144 lab=vss}
T {tail nodes} 1700 1080 0 0 0.2 0.2 {}
C {capa.sym} 1700 1000 0 0 {name=C7 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1700 970 0 0 {name=l145 lab=src_x5}
C {lab_pin.sym} 1700 1030 0 0 {name=l146 lab=vss}
C {capa.sym} 1800 1000 0 0 {name=C8 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1800 970 0 0 {name=l147 lab=src_fb}
C {lab_pin.sym} 1800 1030 0 0 {name=l148 lab=vss}
T {Each pre-amplifier load is a coil outside the cell (tune1, tune2, centre tap to vdd) with a MIM across it.} -40 1200 0 0 0.2 0.2 {}
T {They reject the 800 MHz and 2.4 GHz lines that the square-wave injection leaves on the tank.} -40 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1320 0 0 {name=C9 model=cap_mim_m3_1 W=8.45 L=8.45 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 1290 0 0 {name=l149 lab=tune1_p}
C {lab_pin.sym} 100 1350 0 0 {name=l150 lab=tune1_n}
T {centres stage 1 at 4 GHz} 60 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1320 0 0 {name=C10 model=cap_mim_m3_1 W=7.1 L=7.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1290 0 0 {name=l151 lab=tune2_p}
C {lab_pin.sym} 400 1350 0 0 {name=l152 lab=tune2_n}
T {less, the output pair loads stage 2} 360 1380 0 0 0.2 0.2 {}
T {fallback cascodes} 1000 300 0 0 0.3 0.3 {}
T {Off in x5 mode, so the output swing cannot reach oscp and oscn through the fallback pair's gate-drain capacitance. Through oscp and oscn it would drive the pre-generator and raise the ILO loop gain.} 1000 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 450 0 0 {name=M32 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 420 0 0 {name=l153 lab=outn}
C {lab_pin.sym} 980 450 0 0 {name=l154 lab=sel_fb}
C {lab_pin.sym} 1020 480 0 0 {name=l155 lab=fb_cas_n}
C {lab_pin.sym} 1020 450 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 450 0 0 {name=M33 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 420 0 0 {name=l157 lab=outp}
C {lab_pin.sym} 1180 450 0 0 {name=l158 lab=sel_fb}
C {lab_pin.sym} 1220 480 0 0 {name=l159 lab=fb_cas_p}
C {lab_pin.sym} 1220 450 0 0 {name=l160 lab=vss}
T {as wide as the pair} 1100 500 0 0 0.2 0.2 {}
C {capa.sym} 1400 450 0 0 {name=C11 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1400 420 0 0 {name=l161 lab=fb_cas_p}
C {lab_pin.sym} 1400 480 0 0 {name=l162 lab=vss}
C {capa.sym} 1500 450 0 0 {name=C12 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1500 420 0 0 {name=l163 lab=fb_cas_n}
C {lab_pin.sym} 1500 480 0 0 {name=l164 lab=vss}
T {Each path has its own line, fed from one 10 uA copy that is never switched, so en and mode} 1600 -240 0 0 0.2 0.2 {}
T {move gate_x5 or gate_fb and never nbias. A line rises in about 50 ns.} 1600 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=MC L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l900 lab=pc}
C {lab_pin.sym} 1580 -400 0 0 {name=l901 lab=nbias}
C {lab_pin.sym} 1620 -370 0 0 {name=l902 lab=vss}
C {lab_pin.sym} 1620 -400 0 0 {name=l903 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MCP L=1 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l904 lab=vdd}
C {lab_pin.sym} 1780 -400 0 0 {name=l905 lab=pc}
C {lab_pin.sym} 1820 -370 0 0 {name=l906 lab=pc}
C {lab_pin.sym} 1820 -400 0 0 {name=l907 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MCX L=1 W=25 nf=4 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l908 lab=vdd}
C {lab_pin.sym} 1980 -400 0 0 {name=l909 lab=pc}
C {lab_pin.sym} 2020 -370 0 0 {name=l910 lab=pmx}
C {lab_pin.sym} 2020 -400 0 0 {name=l911 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=MCF L=1 W=25 nf=4 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 0 {name=l912 lab=vdd}
C {lab_pin.sym} 2180 -400 0 0 {name=l913 lab=pc}
C {lab_pin.sym} 2220 -370 0 0 {name=l914 lab=pmf}
C {lab_pin.sym} 2220 -400 0 0 {name=l915 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -400 0 0 {name=MLX L=0.5 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=l916 lab=gate_x5}
C {lab_pin.sym} 2380 -400 0 0 {name=l917 lab=gate_x5}
C {lab_pin.sym} 2420 -370 0 0 {name=l918 lab=vss}
C {lab_pin.sym} 2420 -400 0 0 {name=l919 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -400 0 0 {name=MLF L=0.5 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -430 0 0 {name=l920 lab=gate_fb}
C {lab_pin.sym} 2580 -400 0 0 {name=l921 lab=gate_fb}
C {lab_pin.sym} 2620 -370 0 0 {name=l922 lab=vss}
C {lab_pin.sym} 2620 -400 0 0 {name=l923 lab=vss}
T {local diodes, four units} 2380 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -400 0 0 {name=CLX model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -430 0 0 {name=l924 lab=gate_x5}
C {lab_pin.sym} 2800 -370 0 0 {name=l925 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -400 0 0 {name=CLF model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -430 0 0 {name=l926 lab=gate_fb}
C {lab_pin.sym} 3000 -370 0 0 {name=l927 lab=vss}
T {1 pF each} 2780 -340 0 0 0.2 0.2 {}
T {wide, so pc sits near nbias, 25 against 24 as in oscbuf, 40 uA a line} 1800 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=MSX L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l958 lab=pmx}
C {lab_pin.sym} 1980 -200 0 0 {name=l959 lab=sel_x5_b}
C {lab_pin.sym} 2020 -170 0 0 {name=l960 lab=gate_x5}
C {lab_pin.sym} 2020 -200 0 0 {name=l961 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=MSF L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 0 {name=l962 lab=pmf}
C {lab_pin.sym} 2180 -200 0 0 {name=l963 lab=sel_fb_b}
C {lab_pin.sym} 2220 -170 0 0 {name=l964 lab=gate_fb}
C {lab_pin.sym} 2220 -200 0 0 {name=l965 lab=vdd}
T {stop the copy of an unused line} 1980 -140 0 0 0.2 0.2 {}
