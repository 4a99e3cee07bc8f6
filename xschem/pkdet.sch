v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Peak detector with a clocked threshold comparator on the ILO tank} -400 -300 0 0 0.4 0.4 {}
T {The taps are set for a typical tank swing of 200 mVppd. They were interpolated on the measured tt flip points, so redo R1 to R6 if the pre-amp or the detector changes.} -400 -260 0 0 0.25 0.25 {}
T {enable and tail gate} -40 -120 0 0 0.3 0.3 {}
T {small, logic only} 40 40 0 0 0.2 0.2 {}
T {off-state pulldown only} 440 40 0 0 0.2 0.2 {}
T {detector and replica} 560 -120 0 0 0.3 0.3 {}
T {weak inversion, light pre-amp load} 640 40 0 0 0.2 0.2 {}
T {replica matches detector pair} 1040 40 0 0 0.2 0.2 {}
T {1 pF, about 1 mV ripple} 640 200 0 0 0.2 0.2 {}
T {10 uA unit from nbias} 1440 40 0 0 0.2 0.2 {}
T {threshold ladder} 560 320 0 0 0.3 0.3 {}
T {tap at 25 % of 200 mVppd} 620 440 0 0 0.2 0.2 {}
T {taps fitted to tt flips, wide for low contact share} 1020 440 0 0 0.2 0.2 {}
T {tap at 140 % of 200 mVppd} 1620 440 0 0 0.2 0.2 {}
T {10 uA unit from nbias} 1840 440 0 0 0.2 0.2 {}
T {threshold select} -40 520 0 0 0.3 0.3 {}
T {wide enough to settle vth in 60 ns} 620 880 0 0 0.2 0.2 {}
T {0.5 pF, matches rep so kickback cancels} 3040 700 0 0 0.2 0.2 {}
T {clock gate and comparator} -40 920 0 0 0.3 0.3 {}
T {drives comparator clock loads} 440 1240 0 0 0.2 0.2 {}
T {long input pair for offset} 620 1280 0 0 0.2 0.2 {}
T {100 MHz needs little tail} 740 1480 0 0 0.2 0.2 {}
T {holds result between edges} 2240 1280 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 120 0 0 {name=p4 lab=thr0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=thr1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=thr2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=en}
C {ipin.sym} -400 280 0 0 {name=p8 lab=nbias}
C {opin.sym} -300 320 0 0 {name=p9 lab=pk_hi}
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
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=ngate}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=en_b}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=ngate}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=ngate}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=en_b}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=amp_p}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=pk}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=amp_n}
C {lab_pin.sym} 820 30 0 0 {name=l27 lab=pk}
C {lab_pin.sym} 820 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l30 lab=amp_cm}
C {lab_pin.sym} 1020 30 0 0 {name=l31 lab=rep}
C {lab_pin.sym} 1020 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=amp_cm}
C {lab_pin.sym} 1220 30 0 0 {name=l35 lab=rep}
C {lab_pin.sym} 1220 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l37 lab=pk}
C {lab_pin.sym} 600 230 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l39 lab=rep}
C {lab_pin.sym} 1200 230 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l41 lab=rep}
C {lab_pin.sym} 1380 0 0 0 {name=l42 lab=ngate}
C {lab_pin.sym} 1420 30 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 400 0 0 {name=R1 L=2.29 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 600 370 0 0 {name=l45 lab=pk}
C {lab_pin.sym} 600 430 0 0 {name=l46 lab=tap0}
C {lab_pin.sym} 580 400 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 800 400 0 0 {name=R2 L=3.23 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 0 0 {name=l48 lab=tap0}
C {lab_pin.sym} 800 430 0 0 {name=l49 lab=tap1}
C {lab_pin.sym} 780 400 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1000 400 0 0 {name=R3 L=4.88 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 370 0 0 {name=l51 lab=tap1}
C {lab_pin.sym} 1000 430 0 0 {name=l52 lab=tap2}
C {lab_pin.sym} 980 400 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 400 0 0 {name=R4 L=6.12 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 370 0 0 {name=l54 lab=tap2}
C {lab_pin.sym} 1200 430 0 0 {name=l55 lab=tap3}
C {lab_pin.sym} 1180 400 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 400 0 0 {name=R5 L=15.27 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 370 0 0 {name=l57 lab=tap3}
C {lab_pin.sym} 1400 430 0 0 {name=l58 lab=tap4}
C {lab_pin.sym} 1380 400 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1600 400 0 0 {name=R6 L=20.54 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 370 0 0 {name=l60 lab=tap4}
C {lab_pin.sym} 1600 430 0 0 {name=l61 lab=tap5}
C {lab_pin.sym} 1580 400 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l63 lab=tap5}
C {lab_pin.sym} 1780 400 0 0 {name=l64 lab=ngate}
C {lab_pin.sym} 1820 430 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l68 lab=thr0}
C {lab_pin.sym} 20 630 0 0 {name=l69 lab=thr0_b}
C {lab_pin.sym} 20 600 0 0 {name=l70 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l71 lab=thr0_b}
C {lab_pin.sym} -20 800 0 0 {name=l72 lab=thr0}
C {lab_pin.sym} 20 830 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 180 600 0 0 {name=l76 lab=thr1}
C {lab_pin.sym} 220 630 0 0 {name=l77 lab=thr1_b}
C {lab_pin.sym} 220 600 0 0 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l79 lab=thr1_b}
C {lab_pin.sym} 180 800 0 0 {name=l80 lab=thr1}
C {lab_pin.sym} 220 830 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l84 lab=thr2}
C {lab_pin.sym} 420 630 0 0 {name=l85 lab=thr2_b}
C {lab_pin.sym} 420 600 0 0 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l87 lab=thr2_b}
C {lab_pin.sym} 380 800 0 0 {name=l88 lab=thr2}
C {lab_pin.sym} 420 830 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l91 lab=tap0}
C {lab_pin.sym} 580 600 0 0 {name=l92 lab=thr0_b}
C {lab_pin.sym} 620 630 0 0 {name=l93 lab=sel01}
C {lab_pin.sym} 620 600 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M19 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l95 lab=tap0}
C {lab_pin.sym} 580 800 0 0 {name=l96 lab=thr0}
C {lab_pin.sym} 620 830 0 0 {name=l97 lab=sel01}
C {lab_pin.sym} 620 800 0 0 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l99 lab=tap1}
C {lab_pin.sym} 780 600 0 0 {name=l100 lab=thr0}
C {lab_pin.sym} 820 630 0 0 {name=l101 lab=sel01}
C {lab_pin.sym} 820 600 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M21 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l103 lab=tap1}
C {lab_pin.sym} 780 800 0 0 {name=l104 lab=thr0_b}
C {lab_pin.sym} 820 830 0 0 {name=l105 lab=sel01}
C {lab_pin.sym} 820 800 0 0 {name=l106 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l107 lab=tap2}
C {lab_pin.sym} 980 600 0 0 {name=l108 lab=thr0_b}
C {lab_pin.sym} 1020 630 0 0 {name=l109 lab=sel23}
C {lab_pin.sym} 1020 600 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=M23 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l111 lab=tap2}
C {lab_pin.sym} 980 800 0 0 {name=l112 lab=thr0}
C {lab_pin.sym} 1020 830 0 0 {name=l113 lab=sel23}
C {lab_pin.sym} 1020 800 0 0 {name=l114 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M24 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l115 lab=tap3}
C {lab_pin.sym} 1180 600 0 0 {name=l116 lab=thr0}
C {lab_pin.sym} 1220 630 0 0 {name=l117 lab=sel23}
C {lab_pin.sym} 1220 600 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M25 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l119 lab=tap3}
C {lab_pin.sym} 1180 800 0 0 {name=l120 lab=thr0_b}
C {lab_pin.sym} 1220 830 0 0 {name=l121 lab=sel23}
C {lab_pin.sym} 1220 800 0 0 {name=l122 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=M26 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l123 lab=tap4}
C {lab_pin.sym} 1380 600 0 0 {name=l124 lab=thr0_b}
C {lab_pin.sym} 1420 630 0 0 {name=l125 lab=sel45}
C {lab_pin.sym} 1420 600 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=M27 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l127 lab=tap4}
C {lab_pin.sym} 1380 800 0 0 {name=l128 lab=thr0}
C {lab_pin.sym} 1420 830 0 0 {name=l129 lab=sel45}
C {lab_pin.sym} 1420 800 0 0 {name=l130 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l131 lab=tap5}
C {lab_pin.sym} 1580 600 0 0 {name=l132 lab=thr0}
C {lab_pin.sym} 1620 630 0 0 {name=l133 lab=sel45}
C {lab_pin.sym} 1620 600 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=M29 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l135 lab=tap5}
C {lab_pin.sym} 1580 800 0 0 {name=l136 lab=thr0_b}
C {lab_pin.sym} 1620 830 0 0 {name=l137 lab=sel45}
C {lab_pin.sym} 1620 800 0 0 {name=l138 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M30 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l139 lab=sel01}
C {lab_pin.sym} 1780 600 0 0 {name=l140 lab=thr1_b}
C {lab_pin.sym} 1820 630 0 0 {name=l141 lab=sel03}
C {lab_pin.sym} 1820 600 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=M31 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l143 lab=sel01}
C {lab_pin.sym} 1780 800 0 0 {name=l144 lab=thr1}
C {lab_pin.sym} 1820 830 0 0 {name=l145 lab=sel03}
C {lab_pin.sym} 1820 800 0 0 {name=l146 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l147 lab=sel23}
C {lab_pin.sym} 1980 600 0 0 {name=l148 lab=thr1}
C {lab_pin.sym} 2020 630 0 0 {name=l149 lab=sel03}
C {lab_pin.sym} 2020 600 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=M33 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l151 lab=sel23}
C {lab_pin.sym} 1980 800 0 0 {name=l152 lab=thr1_b}
C {lab_pin.sym} 2020 830 0 0 {name=l153 lab=sel03}
C {lab_pin.sym} 2020 800 0 0 {name=l154 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l155 lab=sel45}
C {lab_pin.sym} 2180 600 0 0 {name=l156 lab=thr1_b}
C {lab_pin.sym} 2220 630 0 0 {name=l157 lab=sel47}
C {lab_pin.sym} 2220 600 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 800 0 0 {name=M35 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 770 0 0 {name=l159 lab=sel45}
C {lab_pin.sym} 2180 800 0 0 {name=l160 lab=thr1}
C {lab_pin.sym} 2220 830 0 0 {name=l161 lab=sel47}
C {lab_pin.sym} 2220 800 0 0 {name=l162 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=M36 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l163 lab=tap5}
C {lab_pin.sym} 2380 600 0 0 {name=l164 lab=thr1}
C {lab_pin.sym} 2420 630 0 0 {name=l165 lab=sel47}
C {lab_pin.sym} 2420 600 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=M37 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l167 lab=tap5}
C {lab_pin.sym} 2380 800 0 0 {name=l168 lab=thr1_b}
C {lab_pin.sym} 2420 830 0 0 {name=l169 lab=sel47}
C {lab_pin.sym} 2420 800 0 0 {name=l170 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 600 0 0 {name=M38 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 570 0 0 {name=l171 lab=sel03}
C {lab_pin.sym} 2580 600 0 0 {name=l172 lab=thr2_b}
C {lab_pin.sym} 2620 630 0 0 {name=l173 lab=vth}
C {lab_pin.sym} 2620 600 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 800 0 0 {name=M39 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 770 0 0 {name=l175 lab=sel03}
C {lab_pin.sym} 2580 800 0 0 {name=l176 lab=thr2}
C {lab_pin.sym} 2620 830 0 0 {name=l177 lab=vth}
C {lab_pin.sym} 2620 800 0 0 {name=l178 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=M40 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l179 lab=sel47}
C {lab_pin.sym} 2780 600 0 0 {name=l180 lab=thr2}
C {lab_pin.sym} 2820 630 0 0 {name=l181 lab=vth}
C {lab_pin.sym} 2820 600 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 800 0 0 {name=M41 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 770 0 0 {name=l183 lab=sel47}
C {lab_pin.sym} 2780 800 0 0 {name=l184 lab=thr2_b}
C {lab_pin.sym} 2820 830 0 0 {name=l185 lab=vth}
C {lab_pin.sym} 2820 800 0 0 {name=l186 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 700 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 670 0 0 {name=l187 lab=vth}
C {lab_pin.sym} 3000 730 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l190 lab=clk}
C {lab_pin.sym} 20 1030 0 0 {name=l191 lab=clk_n}
C {lab_pin.sym} 20 1000 0 0 {name=l192 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 180 1000 0 0 {name=l194 lab=en}
C {lab_pin.sym} 220 1030 0 0 {name=l195 lab=clk_n}
C {lab_pin.sym} 220 1000 0 0 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M44 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l197 lab=clk_n}
C {lab_pin.sym} -20 1200 0 0 {name=l198 lab=clk}
C {lab_pin.sym} 20 1230 0 0 {name=l199 lab=gate_mid}
C {lab_pin.sym} 20 1200 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=M45 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l201 lab=gate_mid}
C {lab_pin.sym} 180 1200 0 0 {name=l202 lab=en}
C {lab_pin.sym} 220 1230 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=M46 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 380 1000 0 0 {name=l206 lab=clk_n}
C {lab_pin.sym} 420 1030 0 0 {name=l207 lab=clk_int}
C {lab_pin.sym} 420 1000 0 0 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M47 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l209 lab=clk_int}
C {lab_pin.sym} 380 1200 0 0 {name=l210 lab=clk_n}
C {lab_pin.sym} 420 1230 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M48 L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l213 lab=x1}
C {lab_pin.sym} 580 1200 0 0 {name=l214 lab=vth}
C {lab_pin.sym} 620 1230 0 0 {name=l215 lab=tail}
C {lab_pin.sym} 620 1200 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M49 L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l217 lab=x2}
C {lab_pin.sym} 780 1200 0 0 {name=l218 lab=rep}
C {lab_pin.sym} 820 1230 0 0 {name=l219 lab=tail}
C {lab_pin.sym} 820 1200 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1400 0 0 {name=M50 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1370 0 0 {name=l221 lab=tail}
C {lab_pin.sym} 680 1400 0 0 {name=l222 lab=clk_int}
C {lab_pin.sym} 720 1430 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 720 1400 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=M51 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l225 lab=outn}
C {lab_pin.sym} 980 1200 0 0 {name=l226 lab=outp}
C {lab_pin.sym} 1020 1230 0 0 {name=l227 lab=x1}
C {lab_pin.sym} 1020 1200 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M52 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l229 lab=outp}
C {lab_pin.sym} 1180 1200 0 0 {name=l230 lab=outn}
C {lab_pin.sym} 1220 1230 0 0 {name=l231 lab=x2}
C {lab_pin.sym} 1220 1200 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=M53 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 980 1000 0 0 {name=l234 lab=outp}
C {lab_pin.sym} 1020 1030 0 0 {name=l235 lab=outn}
C {lab_pin.sym} 1020 1000 0 0 {name=l236 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=M54 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l238 lab=outn}
C {lab_pin.sym} 1220 1030 0 0 {name=l239 lab=outp}
C {lab_pin.sym} 1220 1000 0 0 {name=l240 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=M55 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1380 1000 0 0 {name=l242 lab=clk_int}
C {lab_pin.sym} 1420 1030 0 0 {name=l243 lab=outn}
C {lab_pin.sym} 1420 1000 0 0 {name=l244 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=M56 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 1580 1000 0 0 {name=l246 lab=clk_int}
C {lab_pin.sym} 1620 1030 0 0 {name=l247 lab=outp}
C {lab_pin.sym} 1620 1000 0 0 {name=l248 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=M57 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 1780 1000 0 0 {name=l250 lab=clk_int}
C {lab_pin.sym} 1820 1030 0 0 {name=l251 lab=x1}
C {lab_pin.sym} 1820 1000 0 0 {name=l252 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=M58 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 1980 1000 0 0 {name=l254 lab=clk_int}
C {lab_pin.sym} 2020 1030 0 0 {name=l255 lab=x2}
C {lab_pin.sym} 2020 1000 0 0 {name=l256 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1000 0 0 {name=M67 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 970 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 2980 1000 0 0 {name=l290 lab=q_b}
C {lab_pin.sym} 3020 1030 0 0 {name=l291 lab=pk_hi}
C {lab_pin.sym} 3020 1000 0 0 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=M68 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 0 {name=l293 lab=pk_hi}
C {lab_pin.sym} 2980 1200 0 0 {name=l294 lab=q_b}
C {lab_pin.sym} 3020 1230 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 3020 1200 0 0 {name=l296 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1000 0 0 {name=M59 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 970 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 2180 1000 0 0 {name=l298 lab=reset}
C {lab_pin.sym} 2220 1030 0 0 {name=l299 lab=latch_p}
C {lab_pin.sym} 2220 1000 0 0 {name=l300 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1000 0 0 {name=M60 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l301 lab=latch_p}
C {lab_pin.sym} 2380 1000 0 0 {name=l302 lab=q_b}
C {lab_pin.sym} 2420 1030 0 0 {name=l303 lab=q}
C {lab_pin.sym} 2420 1000 0 0 {name=l304 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1200 0 0 {name=M61 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 0 {name=l305 lab=q}
C {lab_pin.sym} 2180 1200 0 0 {name=l306 lab=reset}
C {lab_pin.sym} 2220 1230 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 2220 1200 0 0 {name=l308 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=M62 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l309 lab=q}
C {lab_pin.sym} 2380 1200 0 0 {name=l310 lab=q_b}
C {lab_pin.sym} 2420 1230 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 2420 1200 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1000 0 0 {name=M63 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 970 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 2580 1000 0 0 {name=l314 lab=set}
C {lab_pin.sym} 2620 1030 0 0 {name=l315 lab=latch_n}
C {lab_pin.sym} 2620 1000 0 0 {name=l316 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1000 0 0 {name=M64 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 970 0 0 {name=l317 lab=latch_n}
C {lab_pin.sym} 2780 1000 0 0 {name=l318 lab=q}
C {lab_pin.sym} 2820 1030 0 0 {name=l319 lab=q_b}
C {lab_pin.sym} 2820 1000 0 0 {name=l320 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1200 0 0 {name=M65 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 0 {name=l321 lab=q_b}
C {lab_pin.sym} 2580 1200 0 0 {name=l322 lab=set}
C {lab_pin.sym} 2620 1230 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 2620 1200 0 0 {name=l324 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=M66 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l325 lab=q_b}
C {lab_pin.sym} 2780 1200 0 0 {name=l326 lab=q}
C {lab_pin.sym} 2820 1230 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 2820 1200 0 0 {name=l328 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1400 0 0 {name=M69 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 1780 1400 0 0 {name=l330 lab=outn}
C {lab_pin.sym} 1820 1430 0 0 {name=l331 lab=set}
C {lab_pin.sym} 1820 1400 0 0 {name=l332 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=M70 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l333 lab=set}
C {lab_pin.sym} 1780 1600 0 0 {name=l334 lab=outn}
C {lab_pin.sym} 1820 1630 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 1820 1600 0 0 {name=l336 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1400 0 0 {name=M71 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 0 {name=l337 lab=vdd}
C {lab_pin.sym} 1980 1400 0 0 {name=l338 lab=outp}
C {lab_pin.sym} 2020 1430 0 0 {name=l339 lab=reset}
C {lab_pin.sym} 2020 1400 0 0 {name=l340 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1600 0 0 {name=M72 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l341 lab=reset}
C {lab_pin.sym} 1980 1600 0 0 {name=l342 lab=outp}
C {lab_pin.sym} 2020 1630 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 2020 1600 0 0 {name=l344 lab=vss}
T {Buffer both comparator outputs before the latch. Driving the latch directly loads the two outputs unequally by its state and gave about 7 mV of hysteresis.} 1760 1680 0 0 0.2 0.2 {}
T {pre-amp} 2160 -120 0 0 0.3 0.3 {}
T {about 7 fF on the tank a side} 2160 40 0 0 0.2 0.2 {}
T {120 uA, 12 units from nbias} 2240 240 0 0 0.2 0.2 {}
T {gain 2.4 at 4 GHz, cap limited} 2560 40 0 0 0.2 0.2 {}
T {56k, light load on the outputs} 2960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M73 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l345 lab=amp_n}
C {lab_pin.sym} 2180 0 0 0 {name=l346 lab=inp}
C {lab_pin.sym} 2220 30 0 0 {name=l347 lab=amp_tail}
C {lab_pin.sym} 2220 0 0 0 {name=l348 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M74 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l349 lab=amp_p}
C {lab_pin.sym} 2380 0 0 0 {name=l350 lab=inn}
C {lab_pin.sym} 2420 30 0 0 {name=l351 lab=amp_tail}
C {lab_pin.sym} 2420 0 0 0 {name=l352 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=M75 L=0.5 W=1 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l353 lab=amp_tail}
C {lab_pin.sym} 2280 200 0 0 {name=l354 lab=ngate}
C {lab_pin.sym} 2320 230 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 2320 200 0 0 {name=l356 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2600 0 0 0 {name=R7 L=10 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l357 lab=vdd}
C {lab_pin.sym} 2600 30 0 0 {name=l358 lab=amp_p}
C {lab_pin.sym} 2580 0 0 0 {name=l359 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2800 0 0 0 {name=R8 L=10 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l360 lab=vdd}
C {lab_pin.sym} 2800 30 0 0 {name=l361 lab=amp_n}
C {lab_pin.sym} 2780 0 0 0 {name=l362 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 0 0 0 {name=R9 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 -30 0 0 {name=l363 lab=amp_p}
C {lab_pin.sym} 3000 30 0 0 {name=l364 lab=amp_cm}
C {lab_pin.sym} 2980 0 0 0 {name=l365 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 0 0 0 {name=R10 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3200 -30 0 0 {name=l366 lab=amp_n}
C {lab_pin.sym} 3200 30 0 0 {name=l367 lab=amp_cm}
C {lab_pin.sym} 3180 0 0 0 {name=l368 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 0 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3400 -30 0 0 {name=l369 lab=amp_cm}
C {lab_pin.sym} 3400 30 0 0 {name=l370 lab=vss}
