div8 testbench
.include build/hdr/tt.spice
.include build/netlist/div8.spice
.option method=trap

.param fin=800e6 enable=1 vstart=0
.param period={1/fin} edge=60p

xdut inp inn nbias en fb d200 vdd 0 div8

* supply ramps up with the divider in whatever state it powers up in
vdd vdd 0 dc {vdd} pwl(0 {vstart} 1n {vdd})
een en 0 vdd 0 {enable}

* 10 uA bias diode
ibias vbias nbias 10u
vbias vbias 0 {vdd}
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=1 m=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* oscbuf model, 1.5 V common mode, 1.2 Vppd, 100 ohm a side
vinp inp_drive 0 pulse(1.2 1.8 2n {edge} {edge} {period/2-edge} {period}) ac 0.5
vinn inn_drive 0 pulse(1.8 1.2 2n {edge} {edge} {period/2-edge} {period}) ac 0.5 180
rinp inp_drive inp 100
rinn inn_drive inn 100

* logic and PFD loads
cfb fb 0 20f
cd200 d200 0 10f

.control
set num_threads=1

* input capacitance, small signal in both clock phases
op
ac lin 1 800e6 800e6
let cin_low = imag((v(inp_drive)-v(inp))/100/v(inp))/(2*pi*800e6)*1e15
let cin_high = imag((v(inn_drive)-v(inn))/100/v(inn))/(2*pi*800e6)*1e15
echo cin_low_side_ff = $&cin_low
echo cin_high_side_ff = $&cin_high

foreach freq 650e6 800e6 950e6
  alterparam fin=$freq
  destroy all
  reset
  tran 10p 170n 0 10p
  rusage trantime
  let vsupply = v(vbias)[length(v(vbias))-1]
  let vhalf = vsupply/2
  let vlow = vsupply/10
  let vhigh = vsupply*9/10
  echo supply_v = $&vsupply

  * divide ratio over four fb periods and two d200 periods, after start-up
  meas tran fb_first when v(fb)=$&vhalf rise=1 td=100n
  meas tran fb_fifth when v(fb)=$&vhalf rise=5 td=100n
  meas tran d200_first when v(d200)=$&vhalf rise=1 td=100n
  meas tran d200_third when v(d200)=$&vhalf rise=3 td=100n
  let ratio_fb = (fb_fifth-fb_first)/4*$freq
  let ratio_d200 = (d200_third-d200_first)/2*$freq
  let freq_mhz = $freq/1e6
  echo freq_mhz = $&freq_mhz
  echo ratio_fb = $&ratio_fb
  echo ratio_d200 = $&ratio_d200

  * fb edges and duty cycle
  meas tran fb_fall when v(fb)=$&vhalf fall=1 from=$&fb_first
  meas tran fb_next when v(fb)=$&vhalf rise=2 td=100n
  let duty_fb = (fb_fall-fb_first)/(fb_next-fb_first)*100
  echo duty_fb_pct = $&duty_fb
  meas tran fb_rise_time trig v(fb) val=$&vlow rise=2 td=100n targ v(fb) val=$&vhigh rise=2 td=100n
  meas tran fb_fall_time trig v(fb) val=$&vhigh fall=2 td=100n targ v(fb) val=$&vlow fall=2 td=100n
  let rise_ps = fb_rise_time*1e12
  let fall_ps = fb_fall_time*1e12
  echo rise_fb_ps = $&rise_ps
  echo fall_fb_ps = $&fall_ps

  * delay, traced back stage by stage to the input crossing that caused the edge
  let vdiff = v(inp)-v(inn)
  meas tran t_s1b when v(xdut.s1b)=$&vhalf rise=last from=100n to=$&fb_next
  meas tran t_ck when v(xdut.ck)=$&vhalf rise=last from=100n to=$&t_s1b
  meas tran t_bp when v(xdut.bp)=v(xdut.bn) rise=last from=100n to=$&t_ck
  meas tran t_in when vdiff=0 fall=last from=100n to=$&t_bp
  let delay_fb = (fb_next-t_in)*1e12
  echo delay_fb_ps = $&delay_fb

  * supply current while dividing
  meas tran supply_current avg i(vdd) from=100n to=170n
  let supply_ua = -supply_current*1e6
  echo supply_ua = $&supply_ua
end

* start with the supply up and every node at 0 V, both latch types balanced
alterparam fin=800e6
alterparam vstart=$&vsupply
destroy all
reset
tran 10p 100n 0 10p uic
rusage trantime
let vhalf = v(vbias)[length(v(vbias))-1]/2
meas tran cold_first when v(fb)=$&vhalf rise=1 td=60n
meas tran cold_third when v(fb)=$&vhalf rise=3 td=60n
let ratio_cold = (cold_third-cold_first)/2*800e6
echo ratio_fb_cold_start = $&ratio_cold

* en low
alterparam vstart=0
alterparam enable=0
destroy all
reset
tran 10p 20n 0 10p
meas tran off_current avg i(vdd) from=15n to=20n
let off_ua = -off_current*1e6
echo off_ua = $&off_ua
.endc
.end
