iref testbench, bias and pump reference currents, start-up and shutdown
.include build/hdr/tt.spice
.include build/netlist/iref.spice
.option method=trap

xiref en nbias icp vdd 0 iref

* supplies
vsup vdd 0 {vdd}
vpump vdd_pump 0 {vdd}
vmir drain_bias 0 0.9

* enable through 100 ohm with 50 ps edges
ven en_drive 0 dc {vdd} pulse(0 {vdd} 100n 50p 50p 1.5u 4u)
ren en_drive en 100

* nbias load, ten copies of the 4 by 2 um unit
xload drain_bias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=10 m=10
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* pump diode on icp
vicp icp_meter icp 0
xpump icp_meter icp_meter vdd_pump vdd_pump sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 mult=1 m=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0

* second copy with icp forced, for compliance
xcomp vdd_copy nbias_copy icp_forced vdd_copy 0 iref
vcopy vdd_copy 0 {vdd}
vforce icp_forced 0 0.9

.control
set num_threads=1

* steady state with en high
op
let vnom = v(vdd)
set vnom = "$&vnom"
let nbias_ua = -i(vmir)/10*1e6
let icp_ua = i(vicp)*1e6
let supply_ua = -i(vsup)*1e6
let nbias_v = v(nbias)
let icp_v = v(icp)
echo "nbias_ua = $&nbias_ua"
echo "icp_ua = $&icp_ua"
echo "supply_ua = $&supply_ua"
echo "nbias_v = $&nbias_v"
echo "icp_v = $&icp_v"

* icp against vdd
alter vsup dc=1.71
alter vpump dc=1.71
op
let icp_ua_171 = i(vicp)*1e6
echo "icp_ua_171 = $&icp_ua_171"
alter vsup dc=1.89
alter vpump dc=1.89
op
let icp_ua_189 = i(vicp)*1e6
echo "icp_ua_189 = $&icp_ua_189"
alter vsup dc=$vnom
alter vpump dc=$vnom

* compliance of icp over 0.4 to 1.4 V
dc vforce 0.4 1.4 0.01
let i_forced = i(vforce)
let icp_ua_0v4 = -i_forced[0]*1e6
let icp_ua_1v4 = -i_forced[length(i_forced)-1]*1e6
let icp_span_pct = abs((vecmax(i_forced) - vecmin(i_forced))/mean(i_forced))*100
echo "icp_ua_0v4 = $&icp_ua_0v4"
echo "icp_ua_1v4 = $&icp_ua_1v4"
echo "icp_span_pct = $&icp_span_pct"

* start-up and shutdown, settling to 1 %
tran 1n 2.2u 0 1n
let unit = -i(vmir)/10
meas tran nbias_final find unit at=1.55u
let unit_bad = (abs(unit/nbias_final - 1) gt 0.01) * (time lt 1.55u)
let nbias_settle_ns = (vecmax(time*unit_bad) - 100n)*1e9
* judged on the R_ref voltage, since trap rings on the meter current
meas tran vr_final find v(xiref.vr) at=1.55u
let icp_bad = (abs(v(xiref.vr)/vr_final - 1) gt 0.01) * (time lt 1.55u)
let icp_settle_ns = (vecmax(time*icp_bad) - 100n)*1e9
echo "nbias_settle_ns = $&nbias_settle_ns"
echo "icp_settle_ns = $&icp_settle_ns"

* disabled, judged at DC because trap rings on source currents
alter ven dc=0
op
let off_supply_na = -i(vsup)*1e9
let off_icp_na = i(vicp)*1e9
let off_nbias_mv = v(nbias)*1e3
echo "off_supply_na = $&off_supply_na"
echo "off_icp_na = $&off_icp_na"
echo "off_nbias_mv = $&off_nbias_mv"
.endc
.end
