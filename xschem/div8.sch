v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divide-by-8, CML then static CMOS} -600 -1200 0 0 0.3 0.3 {}
T {enable and local bias} 0 -1100 0 0 0.2 0.2 {}
T {minimum size, DC only} 60 -760 0 0 0.2 0.2 {}
T {filters tail kickback on nb} 640 -940 0 0 0.2 0.2 {}
T {pulls nb down when off} 340 -740 0 0 0.2 0.2 {}
T {CML master latch} 0 -640 0 0 0.2 0.2 {}
T {2.5k, 0.5 V swing at 200 uA} 240 -540 0 0 0.2 0.2 {}
T {lvt and wide, keeps the clock pair switching} 0 -220 0 0 0.2 0.2 {}
T {steers the tail from 0.6 Vppd at ss} 140 -60 0 0 0.2 0.2 {}
T {20 units, 200 uA} 340 140 0 0 0.2 0.2 {}
T {CML slave latch} 1000 -640 0 0 0.2 0.2 {}
T {matches master} 1240 -540 0 0 0.2 0.2 {}
T {CML to CMOS converter} 2000 -640 0 0 0.2 0.2 {}
T {100 fF, passes nearly the full swing} 1840 -240 0 0 0.2 0.2 {}
T {80k, self-bias at the trip point} 2240 -240 0 0 0.2 0.2 {}
T {NAND so en low stops crowbar current} 2440 -60 0 0 0.2 0.2 {}
T {static divide-by-2, 400 to 200 MHz} 0 300 0 0 0.2 0.2 {}
T {clock buffers drive four gates} 40 640 0 0 0.2 0.2 {}
T {minimum size, 400 MHz has margin} 640 640 0 0 0.2 0.2 {}
T {10 fF load} 2240 640 0 0 0.2 0.2 {}
T {static divide-by-2, 200 to 100 MHz} 0 800 0 0 0.2 0.2 {}
T {20 fF within 150 ps at ss} 2240 1140 0 0 0.2 0.2 {}
C {ipin.sym} -600 -900 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -850 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -800 0 0 {name=p3 lab=nbias}
C {ipin.sym} -600 -750 0 0 {name=p4 lab=en}
C {opin.sym} -500 -700 0 0 {name=p5 lab=fb}
C {opin.sym} -500 -650 0 0 {name=p6 lab=d200}
C {iopin.sym} -500 -600 0 0 {name=p7 lab=vdd}
C {iopin.sym} -500 -550 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1000 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 0 {name=l1s lab=vdd}
C {lab_pin.sym} -20 -1000 0 0 {name=l1g lab=en}
C {lab_pin.sym} 20 -970 0 0 {name=l1d lab=enb}
C {lab_pin.sym} 20 -1000 0 0 {name=l1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -830 0 0 {name=l2d lab=enb}
C {lab_pin.sym} -20 -800 0 0 {name=l2g lab=en}
C {lab_pin.sym} 20 -770 0 0 {name=l2s lab=vss}
C {lab_pin.sym} 20 -800 0 0 {name=l2b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -800 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -830 0 0 {name=l4d lab=nb}
C {lab_pin.sym} 280 -800 0 0 {name=l4g lab=enb}
C {lab_pin.sym} 320 -770 0 0 {name=l4s lab=vss}
C {lab_pin.sym} 320 -800 0 0 {name=l4b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -900 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -930 0 0 {name=l5p lab=nb}
C {lab_pin.sym} 600 -870 0 0 {name=l5m lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=R1 W=0.69 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -530 0 0 {name=l6p lab=vdd}
C {lab_pin.sym} 0 -470 0 0 {name=l6m lab=ap}
C {lab_pin.sym} -20 -500 0 0 {name=l6b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -500 0 0 {name=R2 W=0.69 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -530 0 0 {name=l7p lab=vdd}
C {lab_pin.sym} 200 -470 0 0 {name=l7m lab=an}
C {lab_pin.sym} 180 -500 0 0 {name=l7b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MN13 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l13d lab=an}
C {lab_pin.sym} -20 -300 0 0 {name=l13g lab=bn}
C {lab_pin.sym} 20 -270 0 0 {name=l13s lab=sa}
C {lab_pin.sym} 20 -300 0 0 {name=l13b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 0 {name=MN14 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l14d lab=ap}
C {lab_pin.sym} 180 -300 0 0 {name=l14g lab=bp}
C {lab_pin.sym} 220 -270 0 0 {name=l14s lab=sa}
C {lab_pin.sym} 220 -300 0 0 {name=l14b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 0 {name=MN15 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l15d lab=an}
C {lab_pin.sym} 380 -300 0 0 {name=l15g lab=ap}
C {lab_pin.sym} 420 -270 0 0 {name=l15s lab=ha}
C {lab_pin.sym} 420 -300 0 0 {name=l15b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=MN16 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l16d lab=ap}
C {lab_pin.sym} 580 -300 0 0 {name=l16g lab=an}
C {lab_pin.sym} 620 -270 0 0 {name=l16s lab=ha}
C {lab_pin.sym} 620 -300 0 0 {name=l16b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MN11 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l11d lab=sa}
C {lab_pin.sym} 80 -100 0 0 {name=l11g lab=inp}
C {lab_pin.sym} 120 -70 0 0 {name=l11s lab=ta}
C {lab_pin.sym} 120 -100 0 0 {name=l11b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=MN12 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l12d lab=ha}
C {lab_pin.sym} 480 -100 0 0 {name=l12g lab=inn}
C {lab_pin.sym} 520 -70 0 0 {name=l12s lab=ta}
C {lab_pin.sym} 520 -100 0 0 {name=l12b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MN10 L=0.5 W=1 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l10d lab=ta}
C {lab_pin.sym} 280 100 0 0 {name=l10g lab=nb}
C {lab_pin.sym} 320 130 0 0 {name=l10s lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l10b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -500 0 0 {name=R3 W=0.69 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -530 0 0 {name=l8p lab=vdd}
C {lab_pin.sym} 1000 -470 0 0 {name=l8m lab=bp}
C {lab_pin.sym} 980 -500 0 0 {name=l8b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -500 0 0 {name=R4 W=0.69 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -530 0 0 {name=l9p lab=vdd}
C {lab_pin.sym} 1200 -470 0 0 {name=l9m lab=bn}
C {lab_pin.sym} 1180 -500 0 0 {name=l9b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -300 0 0 {name=MN23 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l23d lab=bn}
C {lab_pin.sym} 980 -300 0 0 {name=l23g lab=ap}
C {lab_pin.sym} 1020 -270 0 0 {name=l23s lab=sb}
C {lab_pin.sym} 1020 -300 0 0 {name=l23b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -300 0 0 {name=MN24 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l24d lab=bp}
C {lab_pin.sym} 1180 -300 0 0 {name=l24g lab=an}
C {lab_pin.sym} 1220 -270 0 0 {name=l24s lab=sb}
C {lab_pin.sym} 1220 -300 0 0 {name=l24b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -300 0 0 {name=MN25 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l25d lab=bn}
C {lab_pin.sym} 1380 -300 0 0 {name=l25g lab=bp}
C {lab_pin.sym} 1420 -270 0 0 {name=l25s lab=hb}
C {lab_pin.sym} 1420 -300 0 0 {name=l25b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -300 0 0 {name=MN26 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l26d lab=bp}
C {lab_pin.sym} 1580 -300 0 0 {name=l26g lab=bn}
C {lab_pin.sym} 1620 -270 0 0 {name=l26s lab=hb}
C {lab_pin.sym} 1620 -300 0 0 {name=l26b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MN21 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=l21d lab=sb}
C {lab_pin.sym} 1080 -100 0 0 {name=l21g lab=inn}
C {lab_pin.sym} 1120 -70 0 0 {name=l21s lab=tb}
C {lab_pin.sym} 1120 -100 0 0 {name=l21b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=MN22 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l22d lab=hb}
C {lab_pin.sym} 1480 -100 0 0 {name=l22g lab=inp}
C {lab_pin.sym} 1520 -70 0 0 {name=l22s lab=tb}
C {lab_pin.sym} 1520 -100 0 0 {name=l22b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MN20 L=0.5 W=1 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l20d lab=tb}
C {lab_pin.sym} 1280 100 0 0 {name=l20g lab=nb}
C {lab_pin.sym} 1320 130 0 0 {name=l20s lab=vss}
C {lab_pin.sym} 1320 100 0 0 {name=l20b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -300 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -330 0 0 {name=l27p lab=cx}
C {lab_pin.sym} 2000 -270 0 0 {name=l27m lab=bp}
C {sky130_fd_pr/res_high_po.sym} 2200 -300 0 0 {name=R5 W=0.35 L=79 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -330 0 0 {name=l28p lab=cy}
C {lab_pin.sym} 2200 -270 0 0 {name=l28m lab=cx}
C {lab_pin.sym} 2180 -300 0 0 {name=l28b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -500 0 0 {name=MP30 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -530 0 0 {name=l30s lab=vdd}
C {lab_pin.sym} 2380 -500 0 0 {name=l30g lab=cx}
C {lab_pin.sym} 2420 -470 0 0 {name=l30d lab=cy}
C {lab_pin.sym} 2420 -500 0 0 {name=l30b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -500 0 0 {name=MP31 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -530 0 0 {name=l31s lab=vdd}
C {lab_pin.sym} 2580 -500 0 0 {name=l31g lab=en}
C {lab_pin.sym} 2620 -470 0 0 {name=l31d lab=cy}
C {lab_pin.sym} 2620 -500 0 0 {name=l31b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -300 0 0 {name=MN30 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 0 {name=l32d lab=cy}
C {lab_pin.sym} 2380 -300 0 0 {name=l32g lab=cx}
C {lab_pin.sym} 2420 -270 0 0 {name=l32s lab=cn}
C {lab_pin.sym} 2420 -300 0 0 {name=l32b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=MN31 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l33d lab=cn}
C {lab_pin.sym} 2380 -100 0 0 {name=l33g lab=en}
C {lab_pin.sym} 2420 -70 0 0 {name=l33s lab=vss}
C {lab_pin.sym} 2420 -100 0 0 {name=l33b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -500 0 0 {name=MP32 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -530 0 0 {name=l34s lab=vdd}
C {lab_pin.sym} 2780 -500 0 0 {name=l34g lab=cy}
C {lab_pin.sym} 2820 -470 0 0 {name=l34d lab=ck}
C {lab_pin.sym} 2820 -500 0 0 {name=l34b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -300 0 0 {name=MN32 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 0 {name=l35d lab=ck}
C {lab_pin.sym} 2780 -300 0 0 {name=l35g lab=cy}
C {lab_pin.sym} 2820 -270 0 0 {name=l35s lab=vss}
C {lab_pin.sym} 2820 -300 0 0 {name=l35b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP40 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l40s lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l40g lab=ck}
C {lab_pin.sym} 20 430 0 0 {name=l40d lab=k1b}
C {lab_pin.sym} 20 400 0 0 {name=l40b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN40 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l41d lab=k1b}
C {lab_pin.sym} -20 600 0 0 {name=l41g lab=ck}
C {lab_pin.sym} 20 630 0 0 {name=l41s lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l41b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MP41 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l42s lab=vdd}
C {lab_pin.sym} 180 400 0 0 {name=l42g lab=k1b}
C {lab_pin.sym} 220 430 0 0 {name=l42d lab=k1}
C {lab_pin.sym} 220 400 0 0 {name=l42b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MN41 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l43d lab=k1}
C {lab_pin.sym} 180 600 0 0 {name=l43g lab=k1b}
C {lab_pin.sym} 220 630 0 0 {name=l43s lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l43b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MP42 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l44s lab=s1f}
C {lab_pin.sym} 380 400 0 0 {name=l44g lab=k1}
C {lab_pin.sym} 420 430 0 0 {name=l44d lab=m1}
C {lab_pin.sym} 420 400 0 0 {name=l44b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN42 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l45d lab=m1}
C {lab_pin.sym} 380 600 0 0 {name=l45g lab=k1b}
C {lab_pin.sym} 420 630 0 0 {name=l45s lab=s1f}
C {lab_pin.sym} 420 600 0 0 {name=l45b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MP43 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l46s lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l46g lab=m1}
C {lab_pin.sym} 620 430 0 0 {name=l46d lab=m1b}
C {lab_pin.sym} 620 400 0 0 {name=l46b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MN43 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l47d lab=m1b}
C {lab_pin.sym} 580 600 0 0 {name=l47g lab=m1}
C {lab_pin.sym} 620 630 0 0 {name=l47s lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l47b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MP44 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l48s lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l48g lab=m1b}
C {lab_pin.sym} 820 430 0 0 {name=l48d lab=m1f}
C {lab_pin.sym} 820 400 0 0 {name=l48b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN44 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l49d lab=m1f}
C {lab_pin.sym} 780 600 0 0 {name=l49g lab=m1b}
C {lab_pin.sym} 820 630 0 0 {name=l49s lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l49b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MP45 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l50s lab=m1f}
C {lab_pin.sym} 980 400 0 0 {name=l50g lab=k1b}
C {lab_pin.sym} 1020 430 0 0 {name=l50d lab=m1}
C {lab_pin.sym} 1020 400 0 0 {name=l50b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MN45 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l51d lab=m1}
C {lab_pin.sym} 980 600 0 0 {name=l51g lab=k1}
C {lab_pin.sym} 1020 630 0 0 {name=l51s lab=m1f}
C {lab_pin.sym} 1020 600 0 0 {name=l51b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MP46 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l52s lab=m1b}
C {lab_pin.sym} 1180 400 0 0 {name=l52g lab=k1b}
C {lab_pin.sym} 1220 430 0 0 {name=l52d lab=s1}
C {lab_pin.sym} 1220 400 0 0 {name=l52b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MN46 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l53d lab=s1}
C {lab_pin.sym} 1180 600 0 0 {name=l53g lab=k1}
C {lab_pin.sym} 1220 630 0 0 {name=l53s lab=m1b}
C {lab_pin.sym} 1220 600 0 0 {name=l53b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MP47 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l54s lab=vdd}
C {lab_pin.sym} 1380 400 0 0 {name=l54g lab=s1}
C {lab_pin.sym} 1420 430 0 0 {name=l54d lab=s1b}
C {lab_pin.sym} 1420 400 0 0 {name=l54b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MN47 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l55d lab=s1b}
C {lab_pin.sym} 1380 600 0 0 {name=l55g lab=s1}
C {lab_pin.sym} 1420 630 0 0 {name=l55s lab=vss}
C {lab_pin.sym} 1420 600 0 0 {name=l55b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MP48 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l56s lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l56g lab=s1b}
C {lab_pin.sym} 1620 430 0 0 {name=l56d lab=s1f}
C {lab_pin.sym} 1620 400 0 0 {name=l56b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MN48 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l57d lab=s1f}
C {lab_pin.sym} 1580 600 0 0 {name=l57g lab=s1b}
C {lab_pin.sym} 1620 630 0 0 {name=l57s lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l57b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MP49 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l58s lab=s1f}
C {lab_pin.sym} 1780 400 0 0 {name=l58g lab=k1}
C {lab_pin.sym} 1820 430 0 0 {name=l58d lab=s1}
C {lab_pin.sym} 1820 400 0 0 {name=l58b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MN49 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l59d lab=s1}
C {lab_pin.sym} 1780 600 0 0 {name=l59g lab=k1b}
C {lab_pin.sym} 1820 630 0 0 {name=l59s lab=s1f}
C {lab_pin.sym} 1820 600 0 0 {name=l59b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MP50 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l60s lab=vdd}
C {lab_pin.sym} 1980 400 0 0 {name=l60g lab=s1b}
C {lab_pin.sym} 2020 430 0 0 {name=l60d lab=d200b}
C {lab_pin.sym} 2020 400 0 0 {name=l60b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MN50 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l61d lab=d200b}
C {lab_pin.sym} 1980 600 0 0 {name=l61g lab=s1b}
C {lab_pin.sym} 2020 630 0 0 {name=l61s lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l61b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=MP51 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l62s lab=vdd}
C {lab_pin.sym} 2180 400 0 0 {name=l62g lab=d200b}
C {lab_pin.sym} 2220 430 0 0 {name=l62d lab=d200}
C {lab_pin.sym} 2220 400 0 0 {name=l62b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=MN51 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l63d lab=d200}
C {lab_pin.sym} 2180 600 0 0 {name=l63g lab=d200b}
C {lab_pin.sym} 2220 630 0 0 {name=l63s lab=vss}
C {lab_pin.sym} 2220 600 0 0 {name=l63b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MP60 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l140s lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l140g lab=s1b}
C {lab_pin.sym} 20 930 0 0 {name=l140d lab=k2b}
C {lab_pin.sym} 20 900 0 0 {name=l140b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MN60 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l141d lab=k2b}
C {lab_pin.sym} -20 1100 0 0 {name=l141g lab=s1b}
C {lab_pin.sym} 20 1130 0 0 {name=l141s lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l141b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MP61 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l142s lab=vdd}
C {lab_pin.sym} 180 900 0 0 {name=l142g lab=k2b}
C {lab_pin.sym} 220 930 0 0 {name=l142d lab=k2}
C {lab_pin.sym} 220 900 0 0 {name=l142b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MN61 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l143d lab=k2}
C {lab_pin.sym} 180 1100 0 0 {name=l143g lab=k2b}
C {lab_pin.sym} 220 1130 0 0 {name=l143s lab=vss}
C {lab_pin.sym} 220 1100 0 0 {name=l143b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MP62 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l144s lab=s2f}
C {lab_pin.sym} 380 900 0 0 {name=l144g lab=k2}
C {lab_pin.sym} 420 930 0 0 {name=l144d lab=m2}
C {lab_pin.sym} 420 900 0 0 {name=l144b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=MN62 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l145d lab=m2}
C {lab_pin.sym} 380 1100 0 0 {name=l145g lab=k2b}
C {lab_pin.sym} 420 1130 0 0 {name=l145s lab=s2f}
C {lab_pin.sym} 420 1100 0 0 {name=l145b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MP63 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l146s lab=vdd}
C {lab_pin.sym} 580 900 0 0 {name=l146g lab=m2}
C {lab_pin.sym} 620 930 0 0 {name=l146d lab=m2b}
C {lab_pin.sym} 620 900 0 0 {name=l146b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MN63 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l147d lab=m2b}
C {lab_pin.sym} 580 1100 0 0 {name=l147g lab=m2}
C {lab_pin.sym} 620 1130 0 0 {name=l147s lab=vss}
C {lab_pin.sym} 620 1100 0 0 {name=l147b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MP64 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l148s lab=vdd}
C {lab_pin.sym} 780 900 0 0 {name=l148g lab=m2b}
C {lab_pin.sym} 820 930 0 0 {name=l148d lab=m2f}
C {lab_pin.sym} 820 900 0 0 {name=l148b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=MN64 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1070 0 0 {name=l149d lab=m2f}
C {lab_pin.sym} 780 1100 0 0 {name=l149g lab=m2b}
C {lab_pin.sym} 820 1130 0 0 {name=l149s lab=vss}
C {lab_pin.sym} 820 1100 0 0 {name=l149b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=MP65 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l150s lab=m2f}
C {lab_pin.sym} 980 900 0 0 {name=l150g lab=k2b}
C {lab_pin.sym} 1020 930 0 0 {name=l150d lab=m2}
C {lab_pin.sym} 1020 900 0 0 {name=l150b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=MN65 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 0 {name=l151d lab=m2}
C {lab_pin.sym} 980 1100 0 0 {name=l151g lab=k2}
C {lab_pin.sym} 1020 1130 0 0 {name=l151s lab=m2f}
C {lab_pin.sym} 1020 1100 0 0 {name=l151b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MP66 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l152s lab=m2b}
C {lab_pin.sym} 1180 900 0 0 {name=l152g lab=k2b}
C {lab_pin.sym} 1220 930 0 0 {name=l152d lab=s2}
C {lab_pin.sym} 1220 900 0 0 {name=l152b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MN66 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l153d lab=s2}
C {lab_pin.sym} 1180 1100 0 0 {name=l153g lab=k2}
C {lab_pin.sym} 1220 1130 0 0 {name=l153s lab=m2b}
C {lab_pin.sym} 1220 1100 0 0 {name=l153b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=MP67 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l154s lab=vdd}
C {lab_pin.sym} 1380 900 0 0 {name=l154g lab=s2}
C {lab_pin.sym} 1420 930 0 0 {name=l154d lab=s2b}
C {lab_pin.sym} 1420 900 0 0 {name=l154b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1100 0 0 {name=MN67 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 0 {name=l155d lab=s2b}
C {lab_pin.sym} 1380 1100 0 0 {name=l155g lab=s2}
C {lab_pin.sym} 1420 1130 0 0 {name=l155s lab=vss}
C {lab_pin.sym} 1420 1100 0 0 {name=l155b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MP68 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l156s lab=vdd}
C {lab_pin.sym} 1580 900 0 0 {name=l156g lab=s2b}
C {lab_pin.sym} 1620 930 0 0 {name=l156d lab=s2f}
C {lab_pin.sym} 1620 900 0 0 {name=l156b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1100 0 0 {name=MN68 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l157d lab=s2f}
C {lab_pin.sym} 1580 1100 0 0 {name=l157g lab=s2b}
C {lab_pin.sym} 1620 1130 0 0 {name=l157s lab=vss}
C {lab_pin.sym} 1620 1100 0 0 {name=l157b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MP69 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l158s lab=s2f}
C {lab_pin.sym} 1780 900 0 0 {name=l158g lab=k2}
C {lab_pin.sym} 1820 930 0 0 {name=l158d lab=s2}
C {lab_pin.sym} 1820 900 0 0 {name=l158b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=MN69 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=l159d lab=s2}
C {lab_pin.sym} 1780 1100 0 0 {name=l159g lab=k2b}
C {lab_pin.sym} 1820 1130 0 0 {name=l159s lab=s2f}
C {lab_pin.sym} 1820 1100 0 0 {name=l159b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MP70 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l160s lab=vdd}
C {lab_pin.sym} 1980 900 0 0 {name=l160g lab=s2b}
C {lab_pin.sym} 2020 930 0 0 {name=l160d lab=fbb}
C {lab_pin.sym} 2020 900 0 0 {name=l160b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1100 0 0 {name=MN70 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l161d lab=fbb}
C {lab_pin.sym} 1980 1100 0 0 {name=l161g lab=s2b}
C {lab_pin.sym} 2020 1130 0 0 {name=l161s lab=vss}
C {lab_pin.sym} 2020 1100 0 0 {name=l161b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 900 0 0 {name=MP71 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 870 0 0 {name=l162s lab=vdd}
C {lab_pin.sym} 2180 900 0 0 {name=l162g lab=fbb}
C {lab_pin.sym} 2220 930 0 0 {name=l162d lab=fb}
C {lab_pin.sym} 2220 900 0 0 {name=l162b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1100 0 0 {name=MN71 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1070 0 0 {name=l163d lab=fb}
C {lab_pin.sym} 2180 1100 0 0 {name=l163g lab=fbb}
C {lab_pin.sym} 2220 1130 0 0 {name=l163s lab=vss}
C {lab_pin.sym} 2220 1100 0 0 {name=l163b lab=vss}
T {wire loads} 3000 -720 0 0 0.3 0.3 {}
T {Wire loads are estimates at 0.1 fF/um of route, lvs_ignore so that extraction replaces them.} 3000 -680 0 0 0.2 0.2 {}
C {capa.sym} 3000 -600 0 0 {name=CW1 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3000 -630 0 0 {name=lw1a lab=ap}
C {lab_pin.sym} 3000 -570 0 0 {name=lw1b lab=vss}
T {master output to slave, 40 um} 3020 -560 0 0 0.15 0.15 {}
C {capa.sym} 3300 -600 0 0 {name=CW2 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3300 -630 0 0 {name=lw2a lab=an}
C {lab_pin.sym} 3300 -570 0 0 {name=lw2b lab=vss}
T {master output to slave, 40 um} 3320 -560 0 0 0.15 0.15 {}
C {capa.sym} 3600 -600 0 0 {name=CW3 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3600 -630 0 0 {name=lw3a lab=bp}
C {lab_pin.sym} 3600 -570 0 0 {name=lw3b lab=vss}
T {slave output to master, 40 um} 3620 -560 0 0 0.15 0.15 {}
C {capa.sym} 3900 -600 0 0 {name=CW4 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3900 -630 0 0 {name=lw4a lab=bn}
C {lab_pin.sym} 3900 -570 0 0 {name=lw4b lab=vss}
T {slave output to master, 40 um} 3920 -560 0 0 0.15 0.15 {}
C {capa.sym} 4200 -600 0 0 {name=CW5 m=1 value=1.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 4200 -630 0 0 {name=lw5a lab=sa}
C {lab_pin.sym} 4200 -570 0 0 {name=lw5b lab=vss}
T {local, 15 um} 4220 -560 0 0 0.15 0.15 {}
C {capa.sym} 4500 -600 0 0 {name=CW6 m=1 value=1.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 4500 -630 0 0 {name=lw6a lab=ha}
C {lab_pin.sym} 4500 -570 0 0 {name=lw6b lab=vss}
T {local, 15 um} 4520 -560 0 0 0.15 0.15 {}
C {capa.sym} 3000 -400 0 0 {name=CW7 m=1 value=1.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3000 -430 0 0 {name=lw7a lab=sb}
C {lab_pin.sym} 3000 -370 0 0 {name=lw7b lab=vss}
T {local, 15 um} 3020 -360 0 0 0.15 0.15 {}
C {capa.sym} 3300 -400 0 0 {name=CW8 m=1 value=1.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3300 -430 0 0 {name=lw8a lab=hb}
C {lab_pin.sym} 3300 -370 0 0 {name=lw8b lab=vss}
T {local, 15 um} 3320 -360 0 0 0.15 0.15 {}
C {capa.sym} 3600 -400 0 0 {name=CW9 m=1 value=1.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3600 -430 0 0 {name=lw9a lab=ta}
C {lab_pin.sym} 3600 -370 0 0 {name=lw9b lab=vss}
T {local, 15 um} 3620 -360 0 0 0.15 0.15 {}
C {capa.sym} 3900 -400 0 0 {name=CW10 m=1 value=1.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3900 -430 0 0 {name=lw10a lab=tb}
C {lab_pin.sym} 3900 -370 0 0 {name=lw10b lab=vss}
T {local, 15 um} 3920 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1000 0 0 {name=MC L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -1030 0 0 {name=l900 lab=pc}
C {lab_pin.sym} 880 -1000 0 0 {name=l901 lab=nbias}
C {lab_pin.sym} 920 -970 0 0 {name=l902 lab=vss}
C {lab_pin.sym} 920 -1000 0 0 {name=l903 lab=vss}
T {10 uA copy, never switched, so en moves nb and not nbias} 860 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1000 0 0 {name=MCP L=1 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -1030 0 0 {name=l904 lab=vdd}
C {lab_pin.sym} 1080 -1000 0 0 {name=l905 lab=pc}
C {lab_pin.sym} 1120 -970 0 0 {name=l906 lab=pc}
C {lab_pin.sym} 1120 -1000 0 0 {name=l907 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -1000 0 0 {name=MCM L=1 W=25 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -1030 0 0 {name=l908 lab=vdd}
C {lab_pin.sym} 1280 -1000 0 0 {name=l909 lab=pc}
C {lab_pin.sym} 1320 -970 0 0 {name=l910 lab=pm}
C {lab_pin.sym} 1320 -1000 0 0 {name=l911 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1000 0 0 {name=MLD L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -1030 0 0 {name=l912 lab=nb}
C {lab_pin.sym} 1480 -1000 0 0 {name=l913 lab=nb}
C {lab_pin.sym} 1520 -970 0 0 {name=l914 lab=vss}
C {lab_pin.sym} 1520 -1000 0 0 {name=l915 lab=vss}
T {local diode, one unit} 1480 -940 0 0 0.2 0.2 {}
T {wide, so pc sits near nbias, 25 against 24 as in oscbuf} 1100 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -800 0 0 {name=MSW L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -830 0 0 {name=l950 lab=pm}
C {lab_pin.sym} 1280 -800 0 0 {name=l951 lab=enb}
C {lab_pin.sym} 1320 -770 0 0 {name=l952 lab=nb}
C {lab_pin.sym} 1320 -800 0 0 {name=l953 lab=vdd}
T {stops the copy when off} 1280 -740 0 0 0.2 0.2 {}
