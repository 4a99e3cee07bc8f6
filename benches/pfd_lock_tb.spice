* pfd lock window with 0.5 ns and 2 ns phase errors
.include build/hdr/tt.spice
.include build/netlist/pfd.spice
.include build/netlist/cp.spice

Vdd vdd 0 {vdd}
Vddcp vddcp 0 {vdd}

* reference through 50 ohm, 100 ps edges
Vref refs 0 PULSE(0 {vdd} 2n 100p 100p 4.9n 10n)
Rref refs ref 50

* fb late by 0.5 ns, 2 ns, then early by 0.5 ns, 2 ns, three cycles each
Vfb fbs 0 PWL(0 0
+ 2.5n 0 2.6n {vdd} 7.5n {vdd} 7.6n 0
+ 12.5n 0 12.6n {vdd} 17.5n {vdd} 17.6n 0
+ 22.5n 0 22.6n {vdd} 27.5n {vdd} 27.6n 0
+ 34n 0 34.1n {vdd} 39n {vdd} 39.1n 0
+ 44n 0 44.1n {vdd} 49n {vdd} 49.1n 0
+ 54n 0 54.1n {vdd} 59n {vdd} 59.1n 0
+ 61.5n 0 61.6n {vdd} 66.5n {vdd} 66.6n 0
+ 71.5n 0 71.6n {vdd} 76.5n {vdd} 76.6n 0
+ 81.5n 0 81.6n {vdd} 86.5n {vdd} 86.6n 0
+ 90n 0 90.1n {vdd} 95n {vdd} 95.1n 0
+ 100n 0 100.1n {vdd} 105n {vdd} 105.1n 0
+ 110n 0 110.1n {vdd} 115n {vdd} 115.1n 0)
Rfb fbs fb 50

* hold low, as the logic drives it after acquisition
Vhold holds 0 0
Rhold holds hold 1k
Xpfd ref fb up upb dn dnb lock_wide hold vdd 0 pfd
Clw lock_wide 0 5f

Iref icp 0 {30u*vdd/1.8}
Xcp up upb dn dnb icp 0 vddcp 0 vctrl vddcp 0 cp
R1 vctrl nz 7.5k
C1 nz 0 134p
C2 vctrl 0 0.3p
R3 vctrl vvar 2k
C3 vvar 0 1.2p
.ic v(vctrl)=0.85 v(nz)=0.85 v(vvar)=0.85

.control
set num_threads=1
option method=trap
tran 5p 120n 0 5p

* lock_wide late in every cycle, expected 0 0 0 1 1 1 0 0 0 1 1 1
let supply = v(vdd)[0]
foreach cycle 0 1 2 3 4 5 6 7 8 9 10 11
  let when = 8e-9 + {$cycle}*10e-9
  meas tran level find v(lock_wide) at=$&when
  let bit = level gt supply/2
  echo "pfd_lock_wide_cycle{$cycle} = $&bit"
end
meas tran up_wide trig v(up) val=0.9 rise=4 targ v(up) val=0.9 fall=4
let up_ns = up_wide*1e9
echo "pfd_up_width_2ns_case_ns = $&up_ns"


.endc
.end
