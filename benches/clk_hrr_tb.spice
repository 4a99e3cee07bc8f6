clk_hrr testbench: harmonics of the oscillator at clk_out and at the ILO tank, x5 mode
.include build/hdr/tt.spice
.include build/netlist/iref.spice
.include build/netlist/ilfm.spice
.include build/netlist/pkdet.spice
.include build/netlist/outbuf.spice
.include spice/coils.spice
.include spice/mult_core.spice
.option method=trap

* Half of a 15 mV differential offset goes on each side, because a perfectly
* matched drive shows no even harmonics at all.
.param fin=800e6 vcm=1.5 vamp=0.3 offset=15m

* supply and bias
vsup vdd 0 {vdd}
ven en 0 {vdd}
xiref en nbias icp vdd 0 iref
ricp icp vdd 10k
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0

* oscillator buffer levels, 1.2 Vppd through 100 ohm a side
bdrive_p inp_src 0 v = vcm + offset/2 + vamp*sin(2*pi*fin*time)
bdrive_n inn_src 0 v = vcm - offset/2 - vamp*sin(2*pi*fin*time)
rsrc_p inp_src inp 100
rsrc_n inn_src inn 100

* detector clock through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rclk clk_src clk 50

* multiplier core and output buffer in x5 mode into 100 fF a side
xmult inp inn trim0 trim1 trim2 en nbias clk 0 0 0 tankp tankn pk_hi vdd 0 mult_core
xout tankp tankn inp inn 0 en nbias outp outn tune1_p tune1_n tune2_p tune2_n vdd 0 outbuf
xcoil_pre1 tune1_p tune1_n vdd 0 coil_pre
xcoil_pre2 tune2_p tune2_n vdd 0 coil_pre
cout_p outp 0 100f
cout_n outn 0 100f

* test current for the tank scan, zero in the transient
itest tankn tankp dc 0 ac 1

.control
set num_threads=1
setplot const
let ftank = vector(8)
let amp_out = vector(8)
let amp_tank = vector(8)
let vhigh = 0
let best = 0
let code = 0
let k = 0
let fins = vector(3)
let worst_hrr = 0
let worst_swing = 0
let nf = 0
let fnow = 0
let tper = 0
let tfrom = 0
let tend = 0
setplot

op
let vhigh = v(vdd)

* trim code whose resonance is nearest 5 x fin
let code = 0
while code < 8
  alter vtrim0 dc = vhigh*(code % 2)
  alter vtrim1 dc = vhigh*(floor(code/2) % 2)
  alter vtrim2 dc = vhigh*floor(code/4)
  ac lin 401 3e9 5e9
  let z = mag(v(tankp) - v(tankn))
  meas ac fpeak max_at z
  let ftank[code] = fpeak
  let code = code + 1
end
let fins[0] = 780e6
let fins[1] = 800e6
let fins[2] = 820e6
let worst_hrr = 1e3
let worst_swing = 1e6
let nf = 0
while nf < 3
  let fnow = fins[nf]

  * trim code whose resonance is nearest 5 x fin
  let dist = abs(ftank - 5*fnow)
  let best = 0
  let code = 1
  while code < 8
    if dist[code] < dist[best]
      let best = code
    end
    let code = code + 1
  end
  alterparam fin = $&fnow
  reset
  alter vtrim0 dc = vhigh*(best % 2)
  alter vtrim1 dc = vhigh*(floor(best/2) % 2)
  alter vtrim2 dc = vhigh*floor(best/4)

  * 24 input cycles to settle, then a DFT over the last 8
  let tper = 1/fnow
  let tfrom = 24*tper
  let tend = 32*tper
  tran 2p $&tend 0 2p
  let vout = v(outp) - v(outn)
  let vtank = v(tankp) - v(tankn)
  let k = 1
  while k < 8
    let wk = 2*pi*fnow*k
    let co = vout*cos(wk*time)
    let so = vout*sin(wk*time)
    let ct = vtank*cos(wk*time)
    let st = vtank*sin(wk*time)
    meas tran ico integ co from=$&tfrom to=$&tend
    meas tran iso integ so from=$&tfrom to=$&tend
    meas tran ict integ ct from=$&tfrom to=$&tend
    meas tran ist integ st from=$&tfrom to=$&tend
    let amp_out[k] = 2/(8*tper)*sqrt(ico^2 + iso^2)
    let amp_tank[k] = 2/(8*tper)*sqrt(ict^2 + ist^2)
    let k = k + 1
  end

  * every other harmonic against the fifth
  let rej = vector(6)
  let rej[0] = amp_out[5]/amp_out[1]
  let rej[1] = amp_out[5]/amp_out[2]
  let rej[2] = amp_out[5]/amp_out[3]
  let rej[3] = amp_out[5]/amp_out[4]
  let rej[4] = amp_out[5]/amp_out[6]
  let rej[5] = amp_out[5]/amp_out[7]
  let fin_mhz = fnow/1e6
  let trim_code = best
  let h1_db = 20*log10(rej[0])
  let h3_db = 20*log10(rej[2])
  let h4_db = 20*log10(rej[3])
  let h6_db = 20*log10(rej[4])
  let hrr_db = 20*log10(vecmin(rej))
  let swing = 2000*amp_out[5]
  let tank_mvpp = 2000*amp_tank[5]
  let tank_hrr4_db = 20*log10(amp_tank[5]/amp_tank[4])
  let tank_hrr6_db = 20*log10(amp_tank[5]/amp_tank[6])
  meas tran idd avg i(vsup) from=$&tfrom to=$&tend
  let idd_ma = -1000*idd
  print fin_mhz trim_code h1_db h3_db h4_db h6_db hrr_db swing tank_mvpp tank_hrr4_db tank_hrr6_db idd_ma
  if hrr_db < worst_hrr
    let worst_hrr = hrr_db
  end
  if swing < worst_swing
    let worst_swing = swing
  end
  let nf = nf + 1
  rusage time
end
let clk_hrr_db = worst_hrr
let swing_mvppd = worst_swing
print clk_hrr_db swing_mvppd
.endc
.end
