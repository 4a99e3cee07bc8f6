* vco with coil and oscbuf, one band code at a DC vtune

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
vtune tune_src 0 {vtune_dc}
rfilter tune_src vtune 2k
cfilter vtune 0 0.2p

* nbias from one 10 uA unit
iref vdd_buf nbias 10u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* oscillator and buffer
xvco outp outn vtune band0 band1 band2 band3 en vdd_vco 0 vco
xcoil outp outn vdd_vco 0 coil_vco
xbuf outp outn clkp clkn nbias en vdd_buf 0 oscbuf

* pre-generator 150f, divider 30f and outbuf fallback 50f a side
cloadp clkp 0 230f
cloadn clkn 0 230f

.ic v(outp)={vdd+0.0005} v(outn)={vdd-0.0005}
.option method=trap

.control
set num_threads=1
tran 16p 70n 0 16p
let vtank = v(outp)-v(outn)
let vclk = v(clkp)-v(clkn)

* frequency over ten periods after start-up
meas tran t_first when vtank=0 rise=1 from=50n
meas tran t_last when vtank=0 rise=11 from=50n
let freq_mhz = 10/(t_last-t_first)/1e6

meas tran clk_max max vclk from=50n to=70n
meas tran clk_min min vclk from=50n to=70n
let swing_vppd = clk_max-clk_min
meas tran clkp_avg avg v(clkp) from=50n to=70n
meas tran clkn_avg avg v(clkn) from=50n to=70n
let out_cm_v = (clkp_avg+clkn_avg)/2
meas tran tank_max max vtank from=50n to=70n
let tank_vpk = tank_max

meas tran vco_avg avg i(vvco) from=50n to=70n
meas tran buf_avg avg i(vbuf) from=50n to=70n
let vco_ma = -vco_avg*1e3
let oscbuf_ma = -buf_avg*1e3
let idd_ma = vco_ma+oscbuf_ma

* start-up, tank reaching 90 % of its final amplitude
let threshold = 0.9*tank_max
meas tran t_start when vtank=$&threshold rise=1
let startup_ns = t_start*1e9

echo "freq_mhz = $&freq_mhz"
echo "swing_vppd = $&swing_vppd"
echo "out_cm_v = $&out_cm_v"
echo "tank_vpk = $&tank_vpk"
echo "idd_ma = $&idd_ma"
echo "vco_ma = $&vco_ma"
echo "oscbuf_ma = $&oscbuf_ma"
echo "startup_ns = $&startup_ns"
rusage trantime
.endc

.end
