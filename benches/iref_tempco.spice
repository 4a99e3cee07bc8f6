iref tempco, pump reference and constant-gm unit times R1 at -40, 27 and 125 C
.include build/hdr/tt.spice
.include build/netlist/iref.spice

xiref vdd nbias icp vdd 0 iref
vsup vdd 0 {vdd}

* unit mirror and pump diode
vmir drain_bias 0 0.9
xunit drain_bias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=1 m=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
vicp icp_meter icp 0
xpump icp_meter icp_meter vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 mult=1 m=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0

* R1 drawn as in the loop filter, two 3.75 kohm units
vr1 r1_top 0 1
xr1a r1_top r1_a 0 sky130_fd_pr__res_high_po_1p41 L=15.1 mult=1 m=1
xr1b r1_a 0 0 sky130_fd_pr__res_high_po_1p41 L=15.1 mult=1 m=1

.control
set num_threads=1

set temp=27
op
let r1_27 = -1/i(vr1)
let icp_r1_27 = i(vicp)*r1_27
let gm_r1_27 = -i(vmir)*r1_27
set icp_r1_27 = "$&icp_r1_27"
set gm_r1_27 = "$&gm_r1_27"
echo "r1_ohm_27 = $&r1_27"
echo "icp_ua_27 = $&i(vicp)"

set temp=-40
op
let r1_cold = -1/i(vr1)
let icp_r1_cold = i(vicp)*r1_cold
let gm_r1_cold = -i(vmir)*r1_cold
set icp_r1_cold = "$&icp_r1_cold"
set gm_r1_cold = "$&gm_r1_cold"
echo "r1_ohm_m40 = $&r1_cold"

set temp=125
op
let r1_hot = -1/i(vr1)
let icp_r1_hot = i(vicp)*r1_hot
let gm_r1_hot = -i(vmir)*r1_hot
echo "r1_ohm_125 = $&r1_hot"

* change against 27 C at each end, and the end that moves most
let icp_cold_pct = ($icp_r1_cold/$icp_r1_27 - 1)*100
let icp_hot_pct = ($&icp_r1_hot/$icp_r1_27 - 1)*100
let gm_cold_pct = ($gm_r1_cold/$gm_r1_27 - 1)*100
let gm_hot_pct = ($&gm_r1_hot/$gm_r1_27 - 1)*100
let icp_worst = (abs(icp_cold_pct) gt abs(icp_hot_pct))*icp_cold_pct + (abs(icp_cold_pct) le abs(icp_hot_pct))*icp_hot_pct
let gm_worst = (abs(gm_cold_pct) gt abs(gm_hot_pct))*gm_cold_pct + (abs(gm_cold_pct) le abs(gm_hot_pct))*gm_hot_pct
echo "icp_r1_27 = $icp_r1_27"
echo "icp_r1_m40 = $icp_r1_cold"
echo "icp_r1_125 = $&icp_r1_hot"
echo "icp_r1_change_m40_pct = $&icp_cold_pct"
echo "icp_r1_change_125_pct = $&icp_hot_pct"
echo "icp_r1_change_pct = $&icp_worst"
echo "gm_r1_change_m40_pct = $&gm_cold_pct"
echo "gm_r1_change_125_pct = $&gm_hot_pct"
echo "gm_r1_change_pct = $&gm_worst"
.endc
.end
