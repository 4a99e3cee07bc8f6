vwin testbench, thresholds, hysteresis, input load and supply current
.include build/hdr/tt.spice
.include build/netlist/vwin.spice
.option method=trap

vsup vdd 0 {vdd}
ven en_drive 0 dc {vdd}
ren en_drive en 100

* nbias from a 10 uA diode
vbias_supply bias_top 0 {vdd}
ibias bias_top nbias 10u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=1 m=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* vctrl ramp 0.2 to 1.5 V and back, 100 us each way, through 1 kohm
vramp ramp 0 dc 0.85 pwl(0 0.2 5u 0.2 105u 1.5 205u 0.2)
rramp ramp vctrl 1k
xwin vctrl en nbias vlow vhigh vdd 0 vwin

* outputs drive logic inputs, 10 fF with wire
cload_low vlow 0 10f
cload_high vhigh 0 10f

* second copy for the input load, vctrl driven directly
vprobe vctrl_probe 0 dc 0.85 ac 1
xprobe vctrl_probe en nbias low_probe high_probe vdd 0 vwin
cprobe_low low_probe 0 10f
cprobe_high high_probe 0 10f

.control
set num_threads=1

* input capacitance and DC current at 0.45, 0.85 and 1.25 V
foreach level 0.45 0.85 1.25
alter vprobe dc=$level
ac lin 1 1meg 1meg
let cin_ff = imag(-i(vprobe))/(2*pi*1e6)*1e15
echo "cin_ff_$level = $&cin_ff"
op
let iin_pa = -i(vprobe)*1e12
echo "iin_pa_$level = $&iin_pa"
end
alter vprobe dc=0.85

* supply current, one cell, vctrl in and out of the window
alter vramp dc=0.85
op
let supply_ua = -i(vsup)*1e6/2
echo "supply_ua_in_window = $&supply_ua"
alter vprobe dc=0.3
alter vramp dc=0.3
op
let supply_ua = -i(vsup)*1e6/2
echo "supply_ua_low = $&supply_ua"
alter vprobe dc=1.4
alter vramp dc=1.4
op
let supply_ua = -i(vsup)*1e6/2
echo "supply_ua_high = $&supply_ua"

* disabled, outputs must read 0 on both sides of the window
alter ven dc=0
op
let off_supply_na = -i(vsup)*1e9/2
let off_vhigh = v(vhigh)
echo "off_supply_na = $&off_supply_na"
echo "off_vhigh_at_1v4 = $&off_vhigh"
alter vramp dc=0.3
op
let off_vlow = v(vlow)
echo "off_vlow_at_0v3 = $&off_vlow"
alter ven dc=$&v(vdd)
alter vprobe dc=0.85

* thresholds on a slow ramp
tran 10n 205u 0 10n
meas tran t_low_off when v(vlow)=0.9 fall=1
meas tran t_high_on when v(vhigh)=0.9 rise=1
meas tran t_high_off when v(vhigh)=0.9 fall=1
meas tran t_low_on when v(vlow)=0.9 rise=1
meas tran vlow_rising_v find v(vctrl) at=t_low_off
meas tran vhigh_rising_v find v(vctrl) at=t_high_on
meas tran vhigh_falling_v find v(vctrl) at=t_high_off
meas tran vlow_falling_v find v(vctrl) at=t_low_on
let low_hyst_mv = (vlow_rising_v - vlow_falling_v)*1e3
let high_hyst_mv = (vhigh_rising_v - vhigh_falling_v)*1e3
echo "vlow_rising_v = $&vlow_rising_v"
echo "vlow_falling_v = $&vlow_falling_v"
echo "vhigh_rising_v = $&vhigh_rising_v"
echo "vhigh_falling_v = $&vhigh_falling_v"
echo "low_hyst_mv = $&low_hyst_mv"
echo "high_hyst_mv = $&high_hyst_mv"

* distance inside the pump's 0.4 to 1.3 V, each where its flag asserts
let low_inside_mv = (vlow_falling_v - 0.4)*1e3
let high_inside_mv = (1.3 - vhigh_rising_v)*1e3
echo "low_inside_mv = $&low_inside_mv"
echo "high_inside_mv = $&high_inside_mv"
.endc
.end
