* cp UP/DN current match over vctrl
.include build/hdr/tt.spice
.include build/netlist/cp.spice

Vdd vdd 0 {vdd}
Vctrl vctrl 0 0.85

* one pump a code with UP held on, one with DN held on
.subckt pair b0 b1 b2 vctrl vdd vss
Iru icpu vss {30u*vdd/1.8}
Ird icpd vss {30u*vdd/1.8}
Vsu vctrl vcu 0
Vsd vctrl vcd 0
Xup vdd vss vss vdd icpu b0 b1 b2 vcu vdd vss cp
Xdn vss vdd vdd vss icpd b0 b1 b2 vcd vdd vss cp
.ends
X0 0 0 0 vctrl vdd 0 pair
X1 vdd 0 0 vctrl vdd 0 pair
X2 0 vdd 0 vctrl vdd 0 pair
X3 vdd vdd 0 vctrl vdd 0 pair
X4 0 0 vdd vctrl vdd 0 pair
X5 vdd 0 vdd vctrl vdd 0 pair
X6 0 vdd vdd vctrl vdd 0 pair
X7 vdd vdd vdd vctrl vdd 0 pair

* idle pump for the supply current
Vdd2 vdd2 0 {vdd}
Iri icpi 0 {30u*vdd/1.8}
Xidle 0 vdd2 0 vdd2 icpi 0 vdd2 0 vctrl vdd2 0 cp

.control
set num_threads=1
option method=trap
op
let idd = -i(Vdd2)*1e6
echo "cp_idd_idle_ua = $&idd"
dc Vctrl 0.4 1.3 0.05
foreach code 0 1 2 3 4 5 6 7
  let iup = -i(v.x{$code}.vsu)
  let idn = i(v.x{$code}.vsd)
  let mis = abs(100*(iup-idn)/(0.5*(iup+idn)))
  let upmid = iup[9]*1e6
  let dnmid = idn[9]*1e6
  let upmin = vecmin(iup)*1e6
  let upmax = vecmax(iup)*1e6
  let mismax = vecmax(mis)
  echo "cp_iup_code{$code}_ua = $&upmid"
  echo "cp_idn_code{$code}_ua = $&dnmid"
  echo "cp_iup_min_code{$code}_ua = $&upmin"
  echo "cp_iup_max_code{$code}_ua = $&upmax"
  echo "cp_mismatch_code{$code}_pct = $&mismax"
end
.endc
.end
