v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable inverter} -60 -700 0 0 0.3 0.3 {}
T {constant-gm core} 160 -340 0 0 0.3 0.3 {}
T {start-up} 560 -340 0 0 0.3 0.3 {}
T {pump reference} 1560 -340 0 0 0.3 0.3 {}
T {vdd/8 divider} 2560 -860 0 0 0.3 0.3 {}
T {output diode, the 4 by 2 um unit of every copy} 420 230 0 0 0.2 0.2 {}
T {K = 4 against MNC, 8 um2 units, because only 50 to 90 mV falls on RS} 240 230 0 0 0.2 0.2 {}
T {sets 10 uA at tt} 220 420 0 0 0.2 0.2 {}
T {8 by 2 um for mirror accuracy} 240 -260 0 0 0.2 0.2 {}
T {weak pull-up, under 1 uA} 1040 -260 0 0 0.2 0.2 {}
T {2 pF, nbias feeds only unit copies} 1420 250 0 0 0.2 0.2 {}
T {amplifier tail 10 uA} 640 -150 0 0 0.2 0.2 {}
T {PMOS pair for 0.225 V input} 1640 -60 0 0 0.2 0.2 {}
T {lvt and wide, icp down to 0.4 V} 2040 240 0 0 0.2 0.2 {}
T {two R1 units, 7.5 kohm, 30 uA} 2040 600 0 0 0.2 0.2 {}
T {1 pF dominant pole} 2420 250 0 0 0.2 0.2 {}
T {eight equal units, 10 uA} 2640 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MNI L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l5 lab=enb}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 -370 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -400 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 220 -170 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 420 -170 0 0 {name=l15 lab=nref}
C {lab_pin.sym} 420 -200 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MPT L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 620 -170 0 0 {name=l19 lab=atail}
C {lab_pin.sym} 620 -200 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MD2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l22 lab=en}
C {lab_pin.sym} 820 -170 0 0 {name=l23 lab=pbias}
C {lab_pin.sym} 820 -200 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MS2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 1020 -170 0 0 {name=l27 lab=sx}
C {lab_pin.sym} 1020 -200 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN2 L=2 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=pbias}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=nref}
C {lab_pin.sym} 220 230 0 0 {name=l31 lab=nsrc}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 400 0 0 {name=RS L=36.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 0 0 {name=l33 lab=nsrc}
C {lab_pin.sym} 200 430 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 180 400 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l36 lab=nbias}
C {lab_pin.sym} 380 200 0 0 {name=l37 lab=nbias}
C {lab_pin.sym} 420 230 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MS1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l40 lab=pbias}
C {lab_pin.sym} 580 200 0 0 {name=l41 lab=sx}
C {lab_pin.sym} 620 230 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MS3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l44 lab=sx}
C {lab_pin.sym} 780 200 0 0 {name=l45 lab=nref}
C {lab_pin.sym} 820 230 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MS4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l48 lab=sx}
C {lab_pin.sym} 980 200 0 0 {name=l49 lab=enb}
C {lab_pin.sym} 1020 230 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MD1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l52 lab=nbias}
C {lab_pin.sym} 1180 200 0 0 {name=l53 lab=enb}
C {lab_pin.sym} 1220 230 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=CN model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l56 lab=nbias}
C {lab_pin.sym} 1400 230 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPA L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l58 lab=atail}
C {lab_pin.sym} 1580 0 0 0 {name=l59 lab=va}
C {lab_pin.sym} 1620 30 0 0 {name=l60 lab=adiode}
C {lab_pin.sym} 1620 0 0 0 {name=l61 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l62 lab=atail}
C {lab_pin.sym} 1780 0 0 0 {name=l63 lab=vr}
C {lab_pin.sym} 1820 30 0 0 {name=l64 lab=ngate}
C {lab_pin.sym} 1820 0 0 0 {name=l65 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MNA L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l66 lab=adiode}
C {lab_pin.sym} 1580 300 0 0 {name=l67 lab=adiode}
C {lab_pin.sym} 1620 330 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MNB L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l70 lab=ngate}
C {lab_pin.sym} 1780 300 0 0 {name=l71 lab=adiode}
C {lab_pin.sym} 1820 330 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 300 0 0 {name=MNO L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l74 lab=icp}
C {lab_pin.sym} 1980 300 0 0 {name=l75 lab=ngate}
C {lab_pin.sym} 2020 330 0 0 {name=l76 lab=vr}
C {lab_pin.sym} 2020 300 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 500 0 0 {name=RR1 L=15.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 470 0 0 {name=l78 lab=vr}
C {lab_pin.sym} 2000 530 0 0 {name=l79 lab=rmid}
C {lab_pin.sym} 1980 500 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 700 0 0 {name=RR2 L=15.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 670 0 0 {name=l81 lab=rmid}
C {lab_pin.sym} 2000 730 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1980 700 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=MD3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=l84 lab=ngate}
C {lab_pin.sym} 2180 300 0 0 {name=l85 lab=enb}
C {lab_pin.sym} 2220 330 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 2220 300 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 300 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 0 {name=l88 lab=ngate}
C {lab_pin.sym} 2400 330 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 -700 0 0 {name=RD1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -730 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 2600 -670 0 0 {name=l91 lab=d1}
C {lab_pin.sym} 2580 -700 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 -500 0 0 {name=RD2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -530 0 0 {name=l93 lab=d1}
C {lab_pin.sym} 2600 -470 0 0 {name=l94 lab=d2}
C {lab_pin.sym} 2580 -500 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 -300 0 0 {name=RD3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -330 0 0 {name=l96 lab=d2}
C {lab_pin.sym} 2600 -270 0 0 {name=l97 lab=d3}
C {lab_pin.sym} 2580 -300 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 -100 0 0 {name=RD4 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -130 0 0 {name=l99 lab=d3}
C {lab_pin.sym} 2600 -70 0 0 {name=l100 lab=d4}
C {lab_pin.sym} 2580 -100 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 100 0 0 {name=RD5 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 70 0 0 {name=l102 lab=d4}
C {lab_pin.sym} 2600 130 0 0 {name=l103 lab=d5}
C {lab_pin.sym} 2580 100 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 300 0 0 {name=RD6 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 270 0 0 {name=l105 lab=d5}
C {lab_pin.sym} 2600 330 0 0 {name=l106 lab=d6}
C {lab_pin.sym} 2580 300 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 500 0 0 {name=RD7 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 470 0 0 {name=l108 lab=d6}
C {lab_pin.sym} 2600 530 0 0 {name=l109 lab=va}
C {lab_pin.sym} 2580 500 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 700 0 0 {name=RD8 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 670 0 0 {name=l111 lab=va}
C {lab_pin.sym} 2600 730 0 0 {name=l112 lab=dsw}
C {lab_pin.sym} 2580 700 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=MD4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l114 lab=dsw}
C {lab_pin.sym} 2780 900 0 0 {name=l115 lab=en}
C {lab_pin.sym} 2820 930 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 2820 900 0 0 {name=l117 lab=vss}
T {core diode, kept off the load} 440 830 0 0 0.2 0.2 {}
T {output copy and fast charge} 1160 -640 0 0 0.3 0.3 {}
T {30 uA boost until nbias is near} 1440 -150 0 0 0.2 0.2 {}
T {trips at half the unit current} 1240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNC L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l118 lab=nref}
C {lab_pin.sym} 380 800 0 0 {name=l119 lab=nref}
C {lab_pin.sym} 420 830 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MPO L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l123 lab=pbias}
C {lab_pin.sym} 1220 -170 0 0 {name=l124 lab=nbias}
C {lab_pin.sym} 1220 -200 0 0 {name=l125 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MPK L=2 W=8 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 1380 -200 0 0 {name=l127 lab=pbias}
C {lab_pin.sym} 1420 -170 0 0 {name=l128 lab=kb}
C {lab_pin.sym} 1420 -200 0 0 {name=l129 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MNK L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l130 lab=kb}
C {lab_pin.sym} 1380 600 0 0 {name=l131 lab=det}
C {lab_pin.sym} 1420 630 0 0 {name=l132 lab=nbias}
C {lab_pin.sym} 1420 600 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=MS5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 1180 -500 0 0 {name=l135 lab=pbias}
C {lab_pin.sym} 1220 -470 0 0 {name=l136 lab=det}
C {lab_pin.sym} 1220 -500 0 0 {name=l137 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MS6 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l138 lab=det}
C {lab_pin.sym} 1180 600 0 0 {name=l139 lab=nbias}
C {lab_pin.sym} 1220 630 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l141 lab=vss}
T {Clamp kb while disabled, because pbias rising would kick it above vdd.} 1440 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -500 0 0 {name=MKP L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 1380 -500 0 0 {name=l143 lab=en}
C {lab_pin.sym} 1420 -470 0 0 {name=l144 lab=kb}
C {lab_pin.sym} 1420 -500 0 0 {name=l145 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MDT L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l146 lab=det}
C {lab_pin.sym} 1580 600 0 0 {name=l147 lab=enb}
C {lab_pin.sym} 1620 630 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l149 lab=vss}
C {ipin.sym} -400 -800 0 0 {name=p1 lab=en}
C {opin.sym} 3000 -800 0 0 {name=p2 lab=nbias}
C {iopin.sym} 3000 -700 0 0 {name=p3 lab=icp}
C {iopin.sym} 3000 -600 0 0 {name=p4 lab=vdd}
C {iopin.sym} 3000 -500 0 0 {name=p5 lab=vss}
