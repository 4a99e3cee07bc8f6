v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {R1, two 3.75 kohm units} -200 -420 0 0 0.3 0.3 {}
T {hold switches} 940 -460 0 0 0.3 0.3 {}
T {vmid generator, on only in hold} 1380 -660 0 0 0.3 0.3 {}
T {vmid follows the vtune where the varactors are steepest, about 0.61 vdd - 0.23 V - 1.75 mV/K, to within 46 mV at the corners. The pfet diode sets the fall with temperature and the rise at ss, and MPD, whose resistance falls as vdd rises, steepens vmid against the supply.} 1380 -620 0 0 0.2 0.2 {}
T {unit shared with the pump reference} 40 -280 0 0 0.2 0.2 {}
T {C1 134 pF, 74 plates, 0.067 mm2} 40 520 0 0 0.2 0.2 {}
T {C2 0.3 pF} 220 30 0 0 0.2 0.2 {}
T {R3 2 kohm} 420 30 0 0 0.2 0.2 {}
T {C3 0.2 pF, varactors add 1 pF} 620 30 0 0 0.2 0.2 {}
T {vctrl switch, 20 um so the 2f0 line stays under 5 mV in hold} 1040 -60 0 0 0.2 0.2 {}
T {Precharge C1 through its own switch, so vctrl holds vmid within 200 ns instead of following R1 C1.} 1040 -400 0 0 0.2 0.2 {}
T {420 ohm in hold, L 0.35 to leak little with hold low} 1440 -440 0 0 0.2 0.2 {}
T {C1 precharge switch, sized for 134 pF} 1240 -60 0 0 0.2 0.2 {}
T {RT 330 ohm, 1.25 mA in hold} 1640 -320 0 0 0.2 0.2 {}
T {RS1 and RS2, 70 ohm together, set vmid's share of vdd} 1840 -120 0 0 0.2 0.2 {}
T {3000 um at 0.4 uA/um, L 0.18 for the varactors' ss to ff shift} 1440 120 0 0 0.2 0.2 {}
T {MT2 and MT4 lvt, as vmid reaches 1.05 V when cold} 940 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -300 0 0 {name=R1A L=15.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=r1a}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -100 0 0 {name=R1B L=15.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 0 {name=l4 lab=r1a}
C {lab_pin.sym} 0 -70 0 0 {name=l5 lab=nc1}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=29.85 MF=74 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l13 lab=nc1}
C {lab_pin.sym} 0 530 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2 model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l15 lab=vctrl}
C {lab_pin.sym} 200 30 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 0 0 0 {name=R3 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=vctrl}
C {lab_pin.sym} 400 30 0 0 {name=l18 lab=vtune}
C {lab_pin.sym} 380 0 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C3 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l20 lab=vtune}
C {lab_pin.sym} 600 30 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MPH L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l23 lab=hold}
C {lab_pin.sym} 820 -270 0 0 {name=l24 lab=holdb}
C {lab_pin.sym} 820 -300 0 0 {name=l25 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MNH L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l26 lab=holdb}
C {lab_pin.sym} 780 -100 0 0 {name=l27 lab=hold}
C {lab_pin.sym} 820 -70 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 820 -100 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MT1 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l30 lab=vctrl}
C {lab_pin.sym} 980 -100 0 0 {name=l31 lab=hold}
C {lab_pin.sym} 1020 -70 0 0 {name=l32 lab=vmid}
C {lab_pin.sym} 1020 -100 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=MT2 L=0.35 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l34 lab=vmid}
C {lab_pin.sym} 980 -300 0 0 {name=l35 lab=holdb}
C {lab_pin.sym} 1020 -270 0 0 {name=l36 lab=vctrl}
C {lab_pin.sym} 1020 -300 0 0 {name=l37 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MT3 L=0.15 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l38 lab=nc1}
C {lab_pin.sym} 1180 -100 0 0 {name=l39 lab=hold}
C {lab_pin.sym} 1220 -70 0 0 {name=l40 lab=vmid}
C {lab_pin.sym} 1220 -100 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=MT4 L=0.35 W=96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l42 lab=vmid}
C {lab_pin.sym} 1180 -300 0 0 {name=l43 lab=holdb}
C {lab_pin.sym} 1220 -270 0 0 {name=l44 lab=nc1}
C {lab_pin.sym} 1220 -300 0 0 {name=l45 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -500 0 0 {name=MPD L=0.35 W=26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1380 -500 0 0 {name=l47 lab=holdb}
C {lab_pin.sym} 1420 -470 0 0 {name=l48 lab=dtop}
C {lab_pin.sym} 1420 -500 0 0 {name=l49 lab=vdd}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 -300 0 0 {name=RT L=4.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -330 0 0 {name=l50 lab=dtop}
C {lab_pin.sym} 1600 -270 0 0 {name=l51 lab=vmid}
C {lab_pin.sym} 1580 -300 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 -100 0 0 {name=RS1 L=1.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -130 0 0 {name=l53 lab=vmid}
C {lab_pin.sym} 1600 -70 0 0 {name=l54 lab=dbot}
C {lab_pin.sym} 1580 -100 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 -100 0 0 {name=RS2 L=1.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -130 0 0 {name=l60 lab=vmid}
C {lab_pin.sym} 1800 -70 0 0 {name=l61 lab=dbot}
C {lab_pin.sym} 1780 -100 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=MDP L=0.18 W=100 nf=10 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l56 lab=dbot}
C {lab_pin.sym} 1380 100 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1420 130 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1420 100 0 0 {name=l59 lab=dbot}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vctrl}
C {opin.sym} -400 -550 0 0 {name=p2 lab=vtune}
C {ipin.sym} -400 -500 0 0 {name=p3 lab=hold}
C {iopin.sym} -400 -450 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=vss}
