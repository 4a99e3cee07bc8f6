* vco 2f0 content on vtune and vctrl through the real loop filter

* no header here: signoff and make bench supply the corner's models, temperature and supply
.include build/netlist/vco.spice
.include build/netlist/oscbuf.spice
.include build/netlist/lpf.spice
.include spice/coils.spice

.param code=7 vctrl_dc=0.85
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

vvco vdd_vco 0 {vdd}
vbuf vdd_buf 0 {vdd}
ven en 0 {vdd}
vhold hold 0 0
vb0 band0 0 {bit0*vdd}
vb1 band1 0 {bit1*vdd}
vb2 band2 0 {bit2*vdd}
vb3 band3 0 {bit3*vdd}

* pump stand-in: a high-impedance DC level, so vctrl sees only the filter at RF
vctrl_src ctrl_src 0 {vctrl_dc}
rpump ctrl_src vctrl 10meg
xlpf vctrl vtune hold vdd_vco 0 lpf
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
tran 10p 64n 0 10p
let vtank = v(outp)-v(outn)

meas tran t_first when vtank=0 rise=1 from=50n
meas tran t_last when vtank=0 rise=8 from=50n
let freq_mhz = 7/(t_last-t_first)/1e6

* peak to peak over the last 8 oscillator cycles, where the slow drift is under 1 mV
meas tran tune_max max v(vtune) from=50n to=60n
meas tran tune_min min v(vtune) from=50n to=60n
meas tran ctrl_max max v(vctrl) from=50n to=60n
meas tran ctrl_min min v(vctrl) from=50n to=60n
meas tran tune_start avg v(vtune) from=50n to=51.25n
meas tran tune_end avg v(vtune) from=58.75n to=60n
let vtune_pp_mv = (tune_max-tune_min)*1e3
let vctrl_pp_mv = (ctrl_max-ctrl_min)*1e3
let vtune_drift_mv = abs(tune_end-tune_start)*1e3

* 2f0 line of vtune over exactly seven oscillator cycles; the run goes to 64 ns so that seven
* cycles from 50 ns fit at the slowest corner
let line = 2*freq_mhz*1e6
set line = "$&line"
set from = "$&t_first"
set to = "$&t_last"
linearize v(vtune) v(vctrl)
let phase = 2*pi*$line*time
let window = (time ge $from)*(time le $to)
let re2 = mean(window*v(vtune)*cos(phase))/mean(window)
let im2 = mean(window*v(vtune)*sin(phase))/mean(window)
let vtune_2f0_mvpp = 4*sqrt(re2^2+im2^2)*1e3
let re2 = mean(window*v(vctrl)*cos(phase))/mean(window)
let im2 = mean(window*v(vctrl)*sin(phase))/mean(window)
let vctrl_2f0_mvpp = 4*sqrt(re2^2+im2^2)*1e3
echo "vtune_2f0_mvpp = $&vtune_2f0_mvpp"
echo "vctrl_2f0_mvpp = $&vctrl_2f0_mvpp"
setplot tran1

echo "freq_mhz = $&freq_mhz"
echo "vtune_pp_mv = $&vtune_pp_mv"
echo "vctrl_pp_mv = $&vctrl_pp_mv"
echo "vtune_drift_mv = $&vtune_drift_mv"
.endc

.end
