lpf testbench, element values, hold settling, leakage and supply current
.include build/hdr/tt.spice
.include build/netlist/lpf.spice
.option method=trap

vsup vdd 0 {vdd}
vhold hold_drive 0 dc 0 pulse(0 {vdd} 20n 50p 50p 2u 4u)
rhold hold_drive hold 100

* element extraction, vctrl driven, varactor load on vtune
xlpf vctrl vtune 0 vdd 0 lpf
vdrive vctrl 0 dc 0.85 ac 1
cvar vtune 0 1p

* hold from an empty C1
xempty vctrl_empty vtune_empty hold vdd 0 lpf
cvar_empty vtune_empty 0 1p
cvwin_empty vctrl_empty 0 50f

* hold from the top of the range
xfull vctrl_full vtune_full hold vdd 0 lpf
cvar_full vtune_full 0 1p
cvwin_full vctrl_full 0 50f

.ic v(vctrl_empty)=0 v(xempty.nc1)=0 v(vtune_empty)=0
.ic v(vctrl_full)=1.3 v(xfull.nc1)=1.3 v(vtune_full)=1.3

.control
set num_threads=1

* low frequency point
ac lin 1 10k 10k
let w1 = 2*pi*10e3
let y1 = imag(-i(vdrive))/w1
let a1 = v(xlpf.nc1)
let ra1 = real(a1)
let rb1 = real(v(vtune))
let tau1 = imag((1 - a1)/a1)/w1
set y1 = "$&y1"
set ra1 = "$&ra1"
set rb1 = "$&rb1"
set tau1 = "$&tau1"

* high frequency point
ac lin 1 100meg 100meg
let w2 = 2*pi*100e6
let y2 = imag(-i(vdrive))/w2
let y3 = -real(-i(vdrive))/w2
let a2 = v(xlpf.nc1)
let b2 = v(vtune)
let ra2 = real(a2)
let ia2 = imag(a2)
let rb2 = real(b2)
let ib2 = imag(b2)
let tau3 = imag((1 - b2)/b2)/w2

* solve y = C1 a + C2 + (C3 + 1 pF) b for the three capacitors
let det = $ra1*ib2 - ra2*ib2 + rb2*ia2 - $rb1*ia2
let c1_f = ($y1*ib2 - y2*ib2 + rb2*y3 - $rb1*y3)/det
let cx_f = ($ra1*y3 - ra2*y3 + y2*ia2 - $y1*ia2)/det
let c2_f = $y1 - c1_f*$ra1 - cx_f*$rb1
let c1_pf = c1_f*1e12
let c2_pf = c2_f*1e12
let c3_pf = (cx_f - 1e-12)*1e12
let r1_kohm = $tau1/c1_f/1e3
let r3_kohm = tau3/cx_f/1e3
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "c3_pf = $&c3_pf"
echo "r1_kohm = $&r1_kohm"
echo "r3_kohm = $&r3_kohm"

* leakage into vctrl with hold low
op
let hold_off_supply_na = -i(vsup)*1e9
echo "hold_off_supply_na = $&hold_off_supply_na"
alter vdrive dc=0.4
op
let leak_0v4_pa = -i(vdrive)*1e12
echo "leak_0v4_pa = $&leak_0v4_pa"
alter vdrive dc=1.3
op
let leak_1v3_pa = -i(vdrive)*1e12
echo "leak_1v3_pa = $&leak_1v3_pa"
alter vdrive dc=0.85

* hold engaged at 20 ns, settling to 5 mV
tran 0.2n 1u 0 0.2n uic
meas tran vmid_v find v(vctrl_empty) at=0.99u
meas tran hold_supply find i(vsup) at=0.95u
* two cells are in hold
let hold_supply_ua = -hold_supply*1e6/2
let empty_bad = (abs(v(vctrl_empty) - vmid_v) gt 5m) * (time lt 0.99u)
let full_bad = (abs(v(vctrl_full) - vmid_v) gt 5m) * (time lt 0.99u)
let settle_empty_ns = (vecmax(time*empty_bad) - 20n)*1e9
let settle_full_ns = (vecmax(time*full_bad) - 20n)*1e9
meas tran nc1_empty find v(xempty.nc1) at=220n
let nc1_err_mv = (nc1_empty - vmid_v)*1e3
echo "vmid_v = $&vmid_v"
echo "hold_supply_ua = $&hold_supply_ua"
echo "settle_empty_ns = $&settle_empty_ns"
echo "settle_full_ns = $&settle_full_ns"
echo "nc1_err_200ns_mv = $&nc1_err_mv"
.endc
.end
