v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML buffer between the tank and its loads} -400 -320 0 0 0.3 0.3 {}
T {10 MHz high-pass, tank sits at vdd} -60 60 0 0 0.2 0.2 {}
T {gate bias 1.3 V, mirror drain 0.34 V} 780 60 0 0 0.2 0.2 {}
T {switches fully on a 0.45 V tank} -60 460 0 0 0.2 0.2 {}
T {360 ohm, 1.2 Vppd at ff} 380 460 0 0 0.2 0.2 {}
T {keeps mirror drain above 0.3 V} 780 460 0 0 0.2 0.2 {}
T {no divider current when off} 1180 60 0 0 0.2 0.2 {}
T {decouples gate bias} 1380 60 0 0 0.2 0.2 {}
T {210 units of 10 uA on lb, 2.0 mA after CLM} 980 460 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -140 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -110 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=nbias}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=en}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 10 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gatep}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=gaten}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=vbias}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=gatep}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l8 lab=vbias}
C {lab_pin.sym} 600 30 0 0 {name=l9 lab=gaten}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R3 W=0.35 L=28 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l12 lab=vbias}
C {lab_pin.sym} 780 0 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R4 W=0.35 L=72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l14 lab=vbias}
C {lab_pin.sym} 1000 30 0 0 {name=l15 lab=divider}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=divider}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C3 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l21 lab=vbias}
C {lab_pin.sym} 1400 30 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M2 L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l23 lab=outn}
C {lab_pin.sym} -20 400 0 0 {name=l24 lab=gatep}
C {lab_pin.sym} 20 430 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 20 400 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M3 L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l27 lab=outp}
C {lab_pin.sym} 180 400 0 0 {name=l28 lab=gaten}
C {lab_pin.sym} 220 430 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 220 400 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=R5 W=2.85 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 370 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 400 430 0 0 {name=l32 lab=outp}
C {lab_pin.sym} 380 400 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=R6 W=2.85 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 370 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 600 430 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 580 400 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M4 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 780 400 0 0 {name=l38 lab=en}
C {lab_pin.sym} 820 430 0 0 {name=l39 lab=mirror}
C {lab_pin.sym} 820 400 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M5 L=0.5 W=1 nf=1 mult=210 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l41 lab=mirror}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=lb}
C {lab_pin.sym} 1020 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l44 lab=vss}
T {local bias line} 0 640 0 0 0.3 0.3 {}
T {The tail gate stays on lb and en switches the tail at its drain (M4), so en never moves nbias.} 0 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MC L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l900 lab=pc}
C {lab_pin.sym} -20 800 0 0 {name=l901 lab=nbias}
C {lab_pin.sym} 20 830 0 0 {name=l902 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l903 lab=vss}
T {10 uA copy, never switched} -40 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MCP L=1 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l904 lab=vdd}
C {lab_pin.sym} 180 800 0 0 {name=l905 lab=pc}
C {lab_pin.sym} 220 830 0 0 {name=l906 lab=pc}
C {lab_pin.sym} 220 800 0 0 {name=l907 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MCM L=1 W=25 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l908 lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l909 lab=pc}
C {lab_pin.sym} 420 830 0 0 {name=l910 lab=lb}
C {lab_pin.sym} 420 800 0 0 {name=l911 lab=vdd}
T {wide, so pc sits near nbias. 25 against 24 makes up for the lower drain voltages (lb within 3 mV of nbias at tt, ss and ff)} 200 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MLD L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l912 lab=lb}
C {lab_pin.sym} 580 800 0 0 {name=l913 lab=lb}
C {lab_pin.sym} 620 830 0 0 {name=l914 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l915 lab=vss}
T {local diode, one unit} 580 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=CL model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l916 lab=lb}
C {lab_pin.sym} 800 830 0 0 {name=l917 lab=vss}
T {1 pF beside 105 um2 of gates} 780 860 0 0 0.2 0.2 {}
