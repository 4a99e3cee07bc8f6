* pkdet testbench: threshold crossings, settling and current
.include build/hdr/tt.spice
.include build/netlist/pkdet.spice
.option method=trap
.csparam vsup={vdd}

vdd vdd 0 {vdd}

* bias
ibias vdd nbias 10u
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference clock through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk clk_src clk 50

* Each cell gets its own amplitude ramp (amp is the differential peak-to-peak
* amplitude) from 0.6 to 1.8 times its nominal threshold, to keep the run short.
vamp0 amp0 0 pwl(0 0.090 50n 0.090 500n 0.270)
bp0 tank_p0 0 v = {vdd} + v(amp0)/4*sin(2*pi*4e9*time)
bn0 tank_n0 0 v = {vdd} - v(amp0)/4*sin(2*pi*4e9*time)
vprobe tank_p0 probe_p 0 ac 1
rp0 probe_p inp0 100
rn0 tank_n0 inn0 100
x0 inp0 inn0 clk 0 0 0 en0 nbias hi0 vdd0 0 pkdet
chi0 hi0 0 5f

vamp1 amp1 0 pwl(0 0.144 50n 0.144 500n 0.432)
bp1 tank_p1 0 v = {vdd} + v(amp1)/4*sin(2*pi*4e9*time)
bn1 tank_n1 0 v = {vdd} - v(amp1)/4*sin(2*pi*4e9*time)
rp1 tank_p1 inp1 100
rn1 tank_n1 inn1 100
x1 inp1 inn1 clk vdd 0 0 vdd nbias hi1 vdd 0 pkdet
chi1 hi1 0 5f

vamp2 amp2 0 pwl(0 0.198 50n 0.198 500n 0.594)
bp2 tank_p2 0 v = {vdd} + v(amp2)/4*sin(2*pi*4e9*time)
bn2 tank_n2 0 v = {vdd} - v(amp2)/4*sin(2*pi*4e9*time)
rp2 tank_p2 inp2 100
rn2 tank_n2 inn2 100
x2 inp2 inn2 clk 0 vdd 0 vdd nbias hi2 vdd 0 pkdet
chi2 hi2 0 5f

vamp3 amp3 0 pwl(0 0.252 50n 0.252 500n 0.756)
bp3 tank_p3 0 v = {vdd} + v(amp3)/4*sin(2*pi*4e9*time)
bn3 tank_n3 0 v = {vdd} - v(amp3)/4*sin(2*pi*4e9*time)
rp3 tank_p3 inp3 100
rn3 tank_n3 inn3 100
x3 inp3 inn3 clk vdd vdd 0 vdd nbias hi3 vdd 0 pkdet
chi3 hi3 0 5f

vamp4 amp4 0 pwl(0 0.360 50n 0.360 500n 1.080)
bp4 tank_p4 0 v = {vdd} + v(amp4)/4*sin(2*pi*4e9*time)
bn4 tank_n4 0 v = {vdd} - v(amp4)/4*sin(2*pi*4e9*time)
rp4 tank_p4 inp4 100
rn4 tank_n4 inn4 100
x4 inp4 inn4 clk 0 0 vdd vdd nbias hi4 vdd 0 pkdet
chi4 hi4 0 5f

vamp5 amp5 0 pwl(0 0.504 50n 0.504 500n 1.512)
bp5 tank_p5 0 v = {vdd} + v(amp5)/4*sin(2*pi*4e9*time)
bn5 tank_n5 0 v = {vdd} - v(amp5)/4*sin(2*pi*4e9*time)
rp5 tank_p5 inp5 100
rn5 tank_n5 inn5 100
x5 inp5 inn5 clk vdd 0 vdd vdd nbias hi5 vdd 0 pkdet
chi5 hi5 0 5f
vsup0 vdd0 0 {vdd}
ven0 en0 0 {vdd}

.control
set num_threads=1
let half = vsup/2

* thresholds on rising ramps
tran 5p 500n 0 5p
rusage trantime
foreach code 0 1 2 3 4 5
  let tflip = 0
  meas tran tflip when v(hi$code)=half rise=1 td=60n
  let edge = 5n + floor((tflip - 5n)/10n)*10n
  let tmid = edge - 5n
  meas tran amp_flip find v(amp$code) at=tmid
  let thr = 1000*amp_flip
  echo "thr_code{$code}_mvppd = $&thr"
  let diff = v(x{$code}.vth) - v(x{$code}.rep)
  let tcross = 0
  meas tran tcross when diff=0 rise=1 td=60n
  meas tran amp_cross find v(amp$code) at=tcross
  let thr_analog = 1000*amp_cross
  echo "thr_code{$code}_analog_mvppd = $&thr_analog"
end
meas tran isup avg i(vsup0) from=100n to=500n
let cur = -1e6*isup
echo "current_ua = $&cur"

* settling, code 0 cell stepped down then up
alter @vamp0[pwl] = [ 0 0.95 100n 0.95 100.05n 0.1 200n 0.1 200.05n 0.95 260n 0.95 ]
tran 5p 260n 0 5p
rusage trantime
let det = v(x0.vth) - v(x0.rep)
meas tran low_final avg det from=190n to=200n
meas tran high_final avg det from=250n to=260n
let band = 1m
let low_band = low_final + band
let high_band = high_final - band
meas tran tdown when det=low_band fall=1 td=100n
meas tran tup when det=high_band rise=1 td=200n
let settle_down = (tdown - 100n)*1e9
let settle_up = (tup - 200n)*1e9
echo "settle_down_ns = $&settle_down"
echo "settle_up_ns = $&settle_up"
meas tran tlow when v(hi0)=half fall=1 td=100n
let latency = (tlow - 100n)*1e9
echo "pk_hi_latency_ns = $&latency"

* disabled current and tank load
alter ven0 dc 0
tran 5p 30n 0 5p
meas tran ioff_avg avg i(vsup0) from=20n to=30n
let ioff = -1e9*ioff_avg
echo "current_off_na = $&ioff"
alter ven0 dc = $&vsup
ac lin 1 4g 4g
let cin_ff = abs(imag(i(vprobe)/v(inp0)))/(2*pi*4e9)*1e15
echo "cin_tank_ff = $&cin_ff"
.endc
.end
