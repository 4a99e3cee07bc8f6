* pkdet testbench: thresholds for codes 0 to 5, settling, current and tank load
.include build/hdr/tt.spice
.include build/netlist/pkdet.spice
.option method=trap
.csparam vsup={vdd}

vdd vdd 0 {vdd}

* bias
ibias vdd nbias 10u
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk clk_src clk 50

* Each code has its own cell and a triangle ramp around its nominal
* threshold, from lo to hi times nom. The up and down flips are averaged to
* cancel the detector lag.
.param lo=0.7 hi=1.4 typ=0.2
.param nom0=0.050 nom1=0.080 nom2=0.110 nom3=0.140 nom4=0.200 nom5=0.280

* Code 0 also carries the settling check: typical swing until 30 ns, a step
* down to its ramp start, and a step back up to typical at 280 ns.
vamp0 amp0 0 pwl(0 {typ} 30n {typ} 30.1n {lo*nom0} 80n {lo*nom0} 180n {hi*nom0} 280n {lo*nom0} 280.1n {typ} 300n {typ})
vamp1 amp1 0 pwl(0 {lo*nom1} 80n {lo*nom1} 180n {hi*nom1} 280n {lo*nom1} 300n {lo*nom1})
vamp2 amp2 0 pwl(0 {lo*nom2} 80n {lo*nom2} 180n {hi*nom2} 280n {lo*nom2} 300n {lo*nom2})
vamp3 amp3 0 pwl(0 {lo*nom3} 80n {lo*nom3} 180n {hi*nom3} 280n {lo*nom3} 300n {lo*nom3})
vamp4 amp4 0 pwl(0 {lo*nom4} 80n {lo*nom4} 180n {hi*nom4} 280n {lo*nom4} 300n {lo*nom4})
vamp5 amp5 0 pwl(0 {lo*nom5} 80n {lo*nom5} 180n {hi*nom5} 280n {lo*nom5} 300n {lo*nom5})

* tanks, 100 ohm a side
.subckt tank amp p n
bp tp 0 v = {vdd} + v(amp)/4*sin(2*pi*4e9*time)
bn tn 0 v = {vdd} - v(amp)/4*sin(2*pi*4e9*time)
rp tp p 100
rn tn n 100
.ends

* code 0 has its own supply, enable and an AC probe for the tank load
bp0 tank_p0 0 v = {vdd} + v(amp0)/4*sin(2*pi*4e9*time)
bn0 tank_n0 0 v = {vdd} - v(amp0)/4*sin(2*pi*4e9*time)
vprobe tank_p0 probe_p0 0 ac 1
rp0 probe_p0 inp0 100
rn0 tank_n0 inn0 100
x0 inp0 inn0 clk 0 0 0 en0 nbias hi0 vdd0 0 pkdet
vsup0 vdd0 0 {vdd}
ven0 en0 0 {vdd}

xt1 amp1 inp1 inn1 tank
xt2 amp2 inp2 inn2 tank
xt3 amp3 inp3 inn3 tank
xt4 amp4 inp4 inn4 tank
xt5 amp5 inp5 inn5 tank
x1 inp1 inn1 clk vdd 0 0 vdd nbias hi1 vdd 0 pkdet
x2 inp2 inn2 clk 0 vdd 0 vdd nbias hi2 vdd 0 pkdet
x3 inp3 inn3 clk vdd vdd 0 vdd nbias hi3 vdd 0 pkdet
x4 inp4 inn4 clk 0 0 vdd vdd nbias hi4 vdd 0 pkdet
x5 inp5 inn5 clk vdd 0 vdd vdd nbias hi5 vdd 0 pkdet

* logic input load on every pk_hi
chi0 hi0 0 5f
chi1 hi1 0 5f
chi2 hi2 0 5f
chi3 hi3 0 5f
chi4 hi4 0 5f
chi5 hi5 0 5f

.control
set num_threads=1
let half = vsup/2

* tank load
ac lin 1 4g 4g
let cin = abs(imag(i(vprobe)/v(inp0)))/(2*pi*4e9)*1e15
echo "cin_tank_ff = $&cin"

tran 5p 300n 0 5p
rusage trantime

* thresholds, mean of the up and down flips
foreach code 0 1 2 3 4 5
  let thr = -1
  let tup = -1
  let tdown = -1
  meas tran tup when v(hi$code)=half rise=1 td=80n
  meas tran tdown when v(hi$code)=half fall=1 td=180n
  if tup > 0 and tdown > tup
    let mid_up = floor((tup - 5n)/10n)*10n
    let mid_down = floor((tdown - 5n)/10n)*10n
    meas tran amp_up find v(amp$code) at=mid_up
    meas tran amp_down find v(amp$code) at=mid_down
    let thr = 500*(amp_up + amp_down)
    let hyst = 1000*(amp_up - amp_down)
    echo "thr_code{$code}_hyst_mvpp = $&hyst"
  end
  echo "thr_code{$code}_mvpp = $&thr"
end

* settling on code 0, from the amplitude step to the pk_hi change
let tfall = -1
let trise = -1
meas tran tfall when v(hi0)=half fall=1 td=30n
meas tran trise when v(hi0)=half rise=1 td=280n
let settle_down = (tfall - 30n)*1e9
let settle_up = (trise - 280n)*1e9
let settle = max(settle_down, settle_up)
echo "settle_down_ns = $&settle_down"
echo "settle_up_ns = $&settle_up"
echo "settle_ns = $&settle"
let edge = 5n + floor((trise - 5n)/10n)*10n
let clk_q = (trise - edge)*1e9
echo "clk_to_pk_hi_ns = $&clk_q"

meas tran isup avg i(vsup0) from=80n to=280n
let cur = -1e6*isup
echo "current_ua = $&cur"

* disabled current
alter ven0 dc 0
tran 5p 10n 0 5p
meas tran ioff avg i(vsup0) from=5n to=10n
let ioff_na = -1e9*ioff
echo "current_off_na = $&ioff_na"
rusage totaltime
.endc
.end
