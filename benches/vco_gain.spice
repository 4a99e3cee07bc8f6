* vco small-signal start-up loop gain at one band code and vtune

.include build/hdr/tt.spice
.include build/netlist/vco.spice
.include build/netlist/oscbuf.spice
.include spice/coils.spice

.param code=8 vtune_dc=0.85
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

vvco vdd_vco 0 {vdd}
vbuf vdd_buf 0 {vdd}
ven en 0 {vdd}
vb0 band0 0 {bit0*vdd}
vb1 band1 0 {bit1*vdd}
vb2 band2 0 {bit2*vdd}
vb3 band3 0 {bit3*vdd}

vtune tune_src 0 {vtune_dc}
rfilter tune_src vtune 2k
cfilter vtune 0 0.2p

iref vdd_buf nbias 10u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

vprobe vtune vtune_pin 0
xvco outp outn vtune_pin band0 band1 band2 band3 en vdd_vco 0 vco
xcoil outp outn vdd_vco 0 coil_vco
xbuf outp outn clkp clkn nbias en vdd_buf 0 oscbuf
cloadp clkp 0 230f
cloadn clkn 0 230f

* differential test current into the tank
itest outn outp dc 0 ac 1

* The pair's negative conductance is -gm/2 across the tank, so adding gm/2 back
* to the measured admittance leaves the tank loss, and the loop gain is their ratio.
.control
set num_threads=1
op
let gm = @m.xvco.xm1.msky130_fd_pr__nfet_01v8[gm]
let id = @m.xvco.xm1.msky130_fd_pr__nfet_01v8[id]
let gm_ms = gm*1e3
let id_ma = id*1e3
set gm_keep = $&gm_ms
set id_keep = $&id_ma
ac lin 801 500e6 1100e6
let ytank = 1/(v(outp)-v(outn))
let yim = imag(ytank)
let yre = real(ytank)
meas ac f_res when yim=0
meas ac g_total find yre at=f_res
let g_loss = g_total+$gm_keep/2e3
let rp_ohm = 1/g_loss
let loop_gain = $gm_keep/2e3/g_loss
let f_res_mhz = f_res/1e6
echo "gm_ms = $gm_keep"
echo "id_ma = $id_keep"
echo "f_res_mhz = $&f_res_mhz"
echo "rp_ohm = $&rp_ohm"
echo "loop_gain = $&loop_gain"

* small-signal capacitance at the vtune pin, tank at rest
alter itest ac=0
alter vtune ac=1
ac lin 1 10e6 10e6
let ctune_rest_pf = imag(i(vprobe)/v(vtune_pin))/(2*pi*10e6)*1e12
echo "ctune_rest_pf = $&ctune_rest_pf"
.endc

.end
