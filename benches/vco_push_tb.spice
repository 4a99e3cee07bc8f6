* vco supply pushing, 50 mV step on the oscillator supply with vtune held by the loop filter

.include build/hdr/tt.spice
.include build/netlist/vco.spice
.include build/netlist/oscbuf.spice
.include build/netlist/lpf.spice
.include spice/coils.spice

.param code=7 vctrl_dc=0.85 step=0.05
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* oscillator supply steps 60 ns in, with a 1 ns edge; the buffer and filter supplies stay put
vvco vdd_vco 0 pwl(0 {vdd} 60n {vdd} 61n {vdd+step})
vbuf vdd_buf 0 {vdd}
ven en 0 {vdd}
vhold hold 0 0
vb0 band0 0 {bit0*vdd}
vb1 band1 0 {bit1*vdd}
vb2 band2 0 {bit2*vdd}
vb3 band3 0 {bit3*vdd}

* pump stand-in, high impedance, so vtune moves only as the filter lets it
vctrl_src ctrl_src 0 {vctrl_dc}
rpump ctrl_src vctrl 10meg
xlpf vctrl vtune hold vdd_buf 0 lpf
cw_vctrl vctrl 0 15f
cw_vtune vtune 0 10f

iref vdd_buf nbias 10u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

xvco outp outn vtune band0 band1 band2 band3 en vdd_vco 0 vco
xcoil outp outn vdd_vco 0 coil_vco
xbuf outp outn clkp clkn nbias en vdd_buf 0 oscbuf
cloadp clkp 0 230f
cloadn clkn 0 230f

.ic v(outp)={vdd+0.0005} v(outn)={vdd-0.0005}
.option method=trap

.control
set num_threads=1

* the same run without the step first, so start-up drift of vtune cancels
set run = 0
foreach level 0 0.05
  alterparam step = $level
  reset
  tran 10p 160n 0 10p
  let vtank = v(outp)-v(outn)
  meas tran t0a when vtank=0 rise=1 from=45n
  meas tran t0b when vtank=0 rise=11 from=45n
  meas tran t1a when vtank=0 rise=1 from=141n
  meas tran t1b when vtank=0 rise=11 from=141n
  meas tran tune_after avg v(vtune) from=141n to=154n
  let shift = 10/(t1b-t1a) - 10/(t0b-t0a)
  let before = 10/(t0b-t0a)
  set shift{$run} = "$&shift"
  set before{$run} = "$&before"
  set tune{$run} = "$&tune_after"
  set run = 1
end

* ten cycles before the step against ten cycles 80 ns after it, about one loop time constant
let freq_mhz = $before1/1e6
let pushing_hz_per_v = ($shift1 - $shift0)/0.05
let pushing_mhz_per_v = pushing_hz_per_v/1e6
let vtune_shift_mv = ($tune1 - $tune0)*1e3
echo "freq_mhz = $&freq_mhz"
echo "pushing_mhz_per_v = $&pushing_mhz_per_v"
echo "pushing_hz_per_v = $&pushing_hz_per_v"
echo "vtune_shift_mv = $&vtune_shift_mv"
.endc

.end
