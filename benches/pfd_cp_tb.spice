* pfd and cp reset pulse, charge against phase error and supply current
.include build/hdr/tt.spice
.include build/netlist/pfd.spice
.include build/netlist/cp.spice

* supplies, split to read each block
Vdd vdd 0 {vdd}
Vddcp vddcp 0 {vdd}

* 100 MHz reference and fb through 50 ohm, 100 ps edges
Vref refs 0 PULSE(0 {vdd} 2n 100p 100p 4.9n 10n)
Rref refs ref 50
Vfb fbs 0 PULSE(0 {vdd} 2n 100p 100p 4.9n 10n)
Rfb fbs fb 50

* hold low, as the logic drives it after acquisition
Vhold holds 0 0
Rhold holds hold 1k
Xpfd ref fb up upb dn dnb lock_wide hold vdd 0 pfd
Clw lock_wide 0 5f

* pump at code 2 (540 uA), reference tracks vdd
Iref icp 0 {30u*vdd/1.8}
Xcp up upb dn dnb icp 0 vddcp 0 vcp vddcp 0 cp
Vsense vcp vctrl 0

* loop filter, C3 includes the varactor
R1 vctrl nz 7.5k
C1 nz 0 134p
C2 vctrl 0 0.3p
R3 vctrl vvar 2k
C3 vvar 0 1.2p
.ic v(vctrl)=0.85 v(nz)=0.85 v(vvar)=0.85

.control
set num_threads=1
option method=trap
op
let supply = v(vdd)
let half = v(vdd)/2
set vsup = $&supply
set vhalf = $&half

* fb late (UP) then fb early (DN), shifted edge in ps
foreach side up dn
  foreach shift 0 10 20 50 100 200 300 500 600 800 1000 1200 1400 1600
    let delay = 2e-9 + {$shift}*1e-12
    if $side eq up
      alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 4.9n 10n ]
      alter @vfb[pulse] = [ 0 $vsup $&delay 100p 100p 4.9n 10n ]
    else
      alter @vfb[pulse] = [ 0 $vsup 2n 100p 100p 4.9n 10n ]
      alter @vref[pulse] = [ 0 $vsup $&delay 100p 100p 4.9n 10n ]
    end
    tran 5p 32n 0 5p
    let charge = 0
    meas tran charge integ i(vsense) from=20n to=30n
    let charge_fc = charge*1e15
    echo "pfd_cp_charge_{$side}{$shift}ps_fc = $&charge_fc"
    meas tran level find v(lock_wide) at=28n
    let wide = level gt $vhalf
    echo "pfd_lock_wide_{$side}{$shift}ps = $&wide"
    if $shift = 0
      if $side eq up
        meas tran up_width trig v(up) val=$vhalf rise=3 targ v(up) val=$vhalf fall=3
        meas tran dn_width trig v(dn) val=$vhalf rise=3 targ v(dn) val=$vhalf fall=3
        meas tran upb_skew trig v(up) val=$vhalf rise=3 targ v(upb) val=$vhalf fall=3
        meas tran pfd_avg avg i(vdd) from=20n to=30n
        meas tran cp_avg avg i(vddcp) from=20n to=30n
        let up_ps = up_width*1e12
        let dn_ps = dn_width*1e12
        let skew_ps = upb_skew*1e12
        let pfd_ua = -pfd_avg*1e6
        let cp_ua = -cp_avg*1e6
        echo "pfd_reset_up_ps = $&up_ps"
        echo "pfd_reset_dn_ps = $&dn_ps"
        echo "pfd_up_upb_skew_ps = $&skew_ps"
        echo "pfd_idd_ua = $&pfd_ua"
        echo "cp_idd_ua = $&cp_ua"
      end
    end
  end
end
.endc
.end
