* pkdet testbench: floor, margin between codes, settling, current and tank load
.include build/hdr/tt.spice
.include build/netlist/iref.spice
.include build/netlist/pkdet.spice
.option method=trap
.csparam vsup={vdd}

vdd vdd 0 {vdd}

* bias from the real reference
ven en 0 {vdd}
xiref en nbias icp vdd 0 iref
ricp icp vdd 10k

* Every instance clears its hold until 30 ns. The tank amplitudes are in V
* peak-to-peak differential, and each rises slowly where a trip is read.
.param ref_high=0.2 ref_low=0.1
* both driven through 1 kohm, as a logic output
vclear lg_clear 0 pwl(0 {vdd} 30.05n {vdd} 30.25n 0)
rclear lg_clear clear 1k
vsample lg_sample 0 pwl(0 0 50.05n 0 50.25n {vdd} 90.05n {vdd} 90.25n 0)
rsample lg_sample sample 1k

* floor: hold cleared, amplitude from zero
vlevel_f level_f 0 pwl(0 0 40n 0 340n 0.3)
* margin: hold loaded at the reference amplitude, then 40 % of it added
* The low instance goes on to 60 % at the same rate, because its margin
* passed 40 % at fast_hot_low.
vlevel_h level_h 0 pwl(0 {ref_high} 100n {ref_high} 340n {1.4*ref_high})
vlevel_l level_l 0 pwl(0 {ref_low} 100n {ref_low} 460n {1.6*ref_low})
* settling: 300 mVpp held, down to 100 mVpp at 100 ns, up to 400 mVpp at 200 ns
vlevel_s level_s 0 pwl(0 0.3 100n 0.3 100.5n 0.1 200n 0.1 200.5n 0.4 340n 0.4)

.subckt tank p n level
bp tp 0 v = {vdd} + v(level)/4*sin(2*pi*4e9*time)
bn tn 0 v = {vdd} - v(level)/4*sin(2*pi*4e9*time)
rp tp p 100
rn tn n 100
.ends

xt_f inp_f inn_f level_f tank
xf inp_f inn_f 0 clear en nbias hi_f vdd 0 pkdet
xt_l inp_l inn_l level_l tank
xl inp_l inn_l sample clear en nbias hi_l vdd 0 pkdet
xt_s inp_s inn_s level_s tank
xs inp_s inn_s sample clear en nbias hi_s vdd 0 pkdet

* the high-reference instance has its own supply, enable and an AC probe
bp_h tank_ph 0 v = {vdd} + v(level_h)/4*sin(2*pi*4e9*time)
bn_h tank_nh 0 v = {vdd} - v(level_h)/4*sin(2*pi*4e9*time)
vprobe tank_ph probe_ph 0 ac 1
rp_h probe_ph inp_h 100
rn_h tank_nh inn_h 100
xh inp_h inn_h sample clear en_h nbias hi_h vdd_h 0 pkdet
vsup_h vdd_h 0 {vdd}
ven_h en_h 0 {vdd}

* logic input load on every pk_hi
chi_f hi_f 0 5f
chi_h hi_h 0 5f
chi_l hi_l 0 5f
chi_s hi_s 0 5f

.control
set num_threads=1
let half = vsup/2

* tank load
ac lin 1 4g 4g
let cin = abs(imag(i(vprobe)/v(inp_h)))/(2*pi*4e9)*1e15
echo "cin_tank_ff = $&cin"

tran 8p 460n 0 8p

* floor
meas tran t_f when v(hi_f)=half rise=1 td=40n
let floor_mvpp = 1000*0.3*(t_f - 40n)/300n
echo "floor_mvpp = $&floor_mvpp"

* margin over the held amplitude, in percent
meas tran t_h when v(hi_h)=half rise=1 td=100n
let margin_high_pct = 40*(t_h - 100n)/240n
echo "margin_high_pct = $&margin_high_pct"
meas tran t_l when v(hi_l)=half rise=1 td=100n
let margin_low_pct = 40*(t_l - 100n)/240n
echo "margin_low_pct = $&margin_low_pct"
meas tran hi_before find v(hi_h) at=99n
echo "hi_at_hold = $&hi_before"

* the held value against its tap, and its drift until the end
meas tran hold_a find v(xh.hold) at=95n
meas tran pk_a find v(xh.pk) at=95n
meas tran hold_b find v(xh.hold) at=335n
let hold_error_mv = 1000*(hold_a - pk_a)
let hold_drift_mv_us = 1000*(hold_b - hold_a)/0.24
echo "hold_error_mv = $&hold_error_mv"
echo "hold_drift_mv_us = $&hold_drift_mv_us"

* settling: pk within 2 mV of its value 90 ns after the drop, and pk_hi after the rise
meas tran pk_low find v(xs.pk) at=190n
let pk_band = pk_low + 2m
meas tran t_down when v(xs.pk)=pk_band fall=last from=100n to=190n
let settle_down_ns = (t_down - 100n)*1e9
echo "settle_down_ns = $&settle_down_ns"
meas tran hi_low find v(hi_s) at=195n
echo "hi_after_drop = $&hi_low"
meas tran t_up when v(hi_s)=half rise=1 td=200n
let pass_ns = (t_up - 200n)*1e9
echo "pass_ns = $&pass_ns"

meas tran isup avg i(vsup_h) from=20n to=340n
let cur = -1e6*isup
echo "current_ua = $&cur"
rusage trantime

* disabled current, the 10 uA copy on nbias included
alter ven_h dc 0
op
let ioff_ua = -1e6*i(vsup_h)
echo "current_off_ua = $&ioff_ua"
rusage totaltime
.endc
.end
