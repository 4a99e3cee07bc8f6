ilo_gain testbench: ILO loop gain and idle amplitude on every trim code, real iref, one mismatch sample
.include build/hdr/tt.spice
.include build/netlist/iref.spice
.include build/netlist/ilfm.spice
.include build/netlist/pkdet.spice
.include build/netlist/outbuf.spice
.include spice/coils.spice
.include spice/mult_core.spice
.option method=trap

* Mismatch is on, with the header's fixed seed, because the loop gain limit
* holds with mismatch.
.param MC_MM_SWITCH=1

* The drive stops on a zero crossing after 24 input cycles.
.param fin=800e6 tstop={24/fin} vcm=1.5 vamp=0.3

* supply and bias
vsup vdd 0 {vdd}
ven en 0 {vdd}
xiref en nbias icp vdd 0 iref
ricp icp vdd 10k
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0

* oscillator buffer levels, 1.2 Vppd through 100 ohm a side
bdrive_p inp_src 0 v = vcm + vamp*sin(2*pi*fin*time)*(time < tstop ? 1 : 0)
bdrive_n inn_src 0 v = vcm - vamp*sin(2*pi*fin*time)*(time < tstop ? 1 : 0)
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
let gain = vector(8)
let idle = vector(8)
let gmean = vector(2)
let vhigh = 0
let code = 0
let g = 0
let mv = 0
setplot

op
let vhigh = v(vdd)

* At the peak the tank admittance with the pair active is gloss - gm/2, so the
* loop gain gm/(2 gloss) follows from it. The real part is taken rather than
* the magnitude, so that a tank with negative net conductance reads above 1.
* gm is the mean of the two devices.
* A reset clears the state that the previous transient leaves behind. Without
* it the next op can land on a false solution with the tank above vdd.
let code = 0
while code < 8
  reset
  alter vtrim0 dc = vhigh*(code % 2)
  alter vtrim1 dc = vhigh*(floor(code/2) % 2)
  alter vtrim2 dc = vhigh*floor(code/4)
  op
  let gmean[0] = (@m.xmult.xilfm.xm5.msky130_fd_pr__nfet_01v8[gm] + @m.xmult.xilfm.xm6.msky130_fd_pr__nfet_01v8[gm])/2
  ac lin 401 3e9 5e9
  let z = mag(v(tankp) - v(tankn))
  let gnet = real(1/(v(tankp) - v(tankn)))
  meas ac fpeak max_at z
  meas ac gpeak find gnet at=fpeak
  let gain[code] = gmean[0]/2/(gpeak + gmean[0]/2)
  let fghz = fpeak/1e9
  echo "f_code$&code = $&fghz"

  tran 3p 51n 0 3p
  let vd = v(tankp) - v(tankn)
  meas tran vidle pp vd from=50n to=51n
  let idle[code] = 500*vidle
  let code = code + 1
  rusage time
end

* per-code figures, then the worst
let code = 0
while code < 8
  let g = gain[code]
  let mv = idle[code]
  echo "loop_gain_code$&code = $&g"
  echo "idle_mv_code$&code = $&mv"
  let code = code + 1
end
let loop_gain_max = vecmax(gain)
let loop_gain_min = vecmin(gain)
let idle_mv_max = vecmax(idle)
print loop_gain_max loop_gain_min idle_mv_max
.endc
.end
