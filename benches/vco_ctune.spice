* vco large-signal vtune capacitance, oscillating, from a 100 mV step on vtune

.include build/hdr/tt.spice
.include build/netlist/vco.spice
.include build/netlist/oscbuf.spice
.include spice/coils.spice

.param code=8 vtune_dc=0.85
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* supplies, split to read each block
vvco vdd_vco 0 {vdd}
vbuf vdd_buf 0 {vdd}
ven en 0 {vdd}
vb0 band0 0 {bit0*vdd}
vb1 band1 0 {bit1*vdd}
vb2 band2 0 {bit2*vdd}
vb3 band3 0 {bit3*vdd}

* loop filter last section
vtune tune_src 0 pwl(0 {vtune_dc} 50n {vtune_dc} 60n {vtune_dc+0.1})
rfilter tune_src vtune 2k
cfilter vtune 0 0.2p

* nbias from one 10 uA unit
iref vdd_buf nbias 10u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* oscillator and buffer
vprobe vtune vtune_pin 0
xvco outp outn vtune_pin band0 band1 band2 band3 en vdd_vco 0 vco
xcoil outp outn vdd_vco 0 coil_vco
xbuf outp outn clkp clkn nbias en vdd_buf 0 oscbuf

* pre-generator 150f, divider 30f and outbuf fallback 50f a side
cloadp clkp 0 230f
cloadn clkn 0 230f

.ic v(outp)={vdd+0.0005} v(outn)={vdd-0.0005}
.option method=trap

.control
set num_threads=1
tran 16p 80n 0 16p
let vtank = v(outp)-v(outn)

* Charge and voltage are taken between two rising tank crossings, so the
* ripple at twice the tank frequency cancels out of both.
meas tran t_before when vtank=0 rise=1 from=45n
meas tran t_after when vtank=0 rise=1 from=75n
meas tran charge integ i(vprobe) from=t_before to=t_after
meas tran v_before find v(vtune_pin) at=t_before
meas tran v_after find v(vtune_pin) at=t_after
let ctune_pf = charge/(v_after-v_before)*1e12
echo "ctune_pf = $&ctune_pf"
rusage trantime
.endc

.end
