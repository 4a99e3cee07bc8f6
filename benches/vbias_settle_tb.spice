* varactor bias at the opening of the first band window, from a 100 ns supply ramp

* no header here: signoff and make bench supply the corner's models, temperature and supply
.include build/netlist/iref.spice
.include build/netlist/vco.spice
.include build/netlist/oscbuf.spice
.include build/netlist/div8.spice
.include build/netlist/lpf.spice
.include spice/coils.spice
.include spice/osc_core.spice

* power-up timing on the 10 ns reference
* en_bias rises one cycle after the release, where the logic's reset synchroniser gives three,
* so the precharge gets 20 ns less than on the chip.
.param ramp=100n edge=100p period=10n
.param release={ramp+2*period}
.param bias_on={release+period}
.param vco_on={bias_on+100*period}
.param window={vco_on+20*period}
vwindow window_time 0 {window}

* supply and logic outputs
* The dc values are the enabled state, which the op takes in place of the PWL's start, so the
* op before the run gives the settled bias with en_vco high.
vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vlg_en_bias lg_en_bias 0 dc {vdd} pwl(0 0 {bias_on} 0 {bias_on+edge} {vdd})
rlg_en_bias lg_en_bias en_bias 1k
vlg_en_vco lg_en_vco 0 dc {vdd} pwl(0 0 {vco_on} 0 {vco_on+edge} {vdd})
rlg_en_vco lg_en_vco en_vco 1k
vlg_hold lg_hold 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rlg_hold lg_hold hold 1k
vlg_band3 lg_band3 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rlg_band3 lg_band3 band3 1k
vlg_band2 lg_band2 0 0
rlg_band2 lg_band2 band2 1k
vlg_band1 lg_band1 0 0
rlg_band1 lg_band1 band1 1k
vlg_band0 lg_band0 0 0
rlg_band0 lg_band0 band0 1k

* bias, filter in hold, oscillator with buffer and divider
xiref en_bias nbias icp vdd 0 iref
rsink icp vdd 60k
rpump vctrl 0 1g
xlpf vctrl vtune hold vdd 0 lpf
cw_vctrl vctrl 0 15f
cw_vtune vtune 0 10f
xosc vtune band0 band1 band2 band3 en_vco nbias oscp oscn fb d200 vdd 0 osc_core
cl_fb fb 0 5f
cl_d200 d200 0 5f

* A bench kick stands for the noise that starts a real tank.
ikick 0 xosc.tankp pwl(0 0 {vco_on} 0 {vco_on+0.1n} 20u {vco_on+1.1n} 20u {vco_on+1.2n} 0)

.option method=trap
.control
set num_threads=1
op
let vbias_settled = v(xosc.xvco.vbias)
set vbias_settled = "$&vbias_settled"
let window = v(window_time)
let last_cycles = window - 10n
set window = "$&window"
set last_cycles = "$&last_cycles"

* The step is left to the error control. The figure is within 0.2 mV of a run with a 20 ps
* step limit at tt, ss and ff, and above it, at under a third of its CPU.
tran 1n $window
meas tran vbias_open find v(xosc.xvco.vbias) at=$window
meas tran tank_max max v(xosc.tankp) from=$last_cycles to=$window
meas tran tank_min min v(xosc.tankp) from=$last_cycles to=$window
let tank_swing = tank_max - tank_min
let vbias_err_mv = abs(vbias_open - $vbias_settled)*1e3
echo "vbias_settled_v = $vbias_settled"
echo "vbias_open_v = $&vbias_open"
echo "tank_swing_v = $&tank_swing"

* The oscillator's start moves vbias by a few mV, so the figure only counts with a running tank.
if tank_swing > 0.3
  echo "vbias_err_mv = $&vbias_err_mv"
else
  echo "error: the tank swings $&tank_swing V at the window, so the oscillator did not start"
end
.endc
.end
