* pkdet testbench: thresholds for codes 0 to 5, settling, current and tank load
.include build/hdr/tt.spice
.include build/netlist/iref.spice
.include build/netlist/pkdet.spice
.option method=trap
.csparam vsup={vdd}

vdd vdd 0 {vdd}

* bias from the real reference
ven en 0 {vdd}
xiref en nbias icp vdd 0 iref
ricp icp vdd 10k

* clock through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk clk_src clk 50

* Tank amplitudes in V peak-to-peak differential, one for each code. The
* control block searches each code's threshold by bisection, one short
* transient a step, so the detector has no ramp to lag behind.
.param nom0=0.050 nom1=0.080 nom2=0.110 nom3=0.140 nom4=0.200 nom5=0.280
.param amp0=nom0 amp1=nom1 amp2=nom2 amp3=nom3 amp4=nom4 amp5=nom5

* Code 0 carries the settling check: typical swing until 30 ns, a step down
* to 15 mVpp, below every corner's lowest threshold, and back to typical at 70 ns.
.param typ=0.2 low=0.015 settle_run=0
vlevel0 level0 0 pwl(0 {settle_run ? typ : amp0} 30n {settle_run ? typ : amp0}
+ 30.5n {settle_run ? low : amp0} 70n {settle_run ? low : amp0}
+ 70.5n {settle_run ? typ : amp0} 120n {settle_run ? typ : amp0})

* tanks, 100 ohm a side
.subckt tank p n amp=0.1
bp tp 0 v = {vdd} + {amp}/4*sin(2*pi*4e9*time)
bn tn 0 v = {vdd} - {amp}/4*sin(2*pi*4e9*time)
rp tp p 100
rn tn n 100
.ends

* code 0 has its own supply, enable and an AC probe for the tank load
bp0 tank_p0 0 v = {vdd} + v(level0)/4*sin(2*pi*4e9*time)
bn0 tank_n0 0 v = {vdd} - v(level0)/4*sin(2*pi*4e9*time)
vprobe tank_p0 probe_p0 0 ac 1
rp0 probe_p0 inp0 100
rn0 tank_n0 inn0 100
x0 inp0 inn0 clk 0 0 0 en0 nbias hi0 vdd0 0 pkdet
vsup0 vdd0 0 {vdd}
ven0 en0 0 {vdd}

xt1 inp1 inn1 tank amp={amp1}
xt2 inp2 inn2 tank amp={amp2}
xt3 inp3 inn3 tank amp={amp3}
xt4 inp4 inn4 tank amp={amp4}
xt5 inp5 inn5 tank amp={amp5}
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
setplot const
let nom = vector(6)
let nom[0] = 0.050
let nom[1] = 0.080
let nom[2] = 0.110
let nom[3] = 0.140
let nom[4] = 0.200
let nom[5] = 0.280
let lower = 0.3*nom
let upper = 3.3*nom
let trial = nom
let tripped = vector(6)
let step = 0
let code = 0
setplot

* tank load
ac lin 1 4g 4g
let cin = abs(imag(i(vprobe)/v(inp0)))/(2*pi*4e9)*1e15
echo "cin_tank_ff = $&cin"

* settling on code 0, from the amplitude step to the pk_hi change
* A coarser step stopped this run at a clock edge just after the step up
* (timestep too small), so it keeps the 5 ps step of the old ramp run.
alterparam settle_run = 1
reset
tran 5p 120n 0 5p
let tfall = -1
let trise = -1
meas tran tfall when v(hi0)=half fall=1 td=30n
meas tran trise when v(hi0)=half rise=1 td=70n
let settle_down = (tfall - 30n)*1e9
let settle_up = (trise - 70n)*1e9
let settle = max(settle_down, settle_up)
echo "settle_down_ns = $&settle_down"
echo "settle_up_ns = $&settle_up"
echo "settle_ns = $&settle"
let edge = 5n + floor((trise - 5n)/10n)*10n
let clk_q = (trise - edge)*1e9
echo "clk_to_pk_hi_ns = $&clk_q"
meas tran isup avg i(vsup0) from=20n to=120n
let cur = -1e6*isup
echo "current_ua = $&cur"
rusage trantime

* Bisection on the amplitude of every code at once, geometric between 0.3 and
* 3.3 times the typical share. pk_hi is read after the third clock edge.
alterparam settle_run = 0
let step = 0
while step < 7
  let trial = sqrt(lower*upper)
  let a = trial[0]
  alterparam amp0 = $&a
  let a = trial[1]
  alterparam amp1 = $&a
  let a = trial[2]
  alterparam amp2 = $&a
  let a = trial[3]
  alterparam amp3 = $&a
  let a = trial[4]
  alterparam amp4 = $&a
  let a = trial[5]
  alterparam amp5 = $&a
  reset
  tran 8p 30n 0 8p
  meas tran final0 find v(hi0) at=29.5n
  let tripped[0] = final0
  meas tran final1 find v(hi1) at=29.5n
  let tripped[1] = final1
  meas tran final2 find v(hi2) at=29.5n
  let tripped[2] = final2
  meas tran final3 find v(hi3) at=29.5n
  let tripped[3] = final3
  meas tran final4 find v(hi4) at=29.5n
  let tripped[4] = final4
  meas tran final5 find v(hi5) at=29.5n
  let tripped[5] = final5
  let code = 0
  while code < 6
    if tripped[code] > half
      let upper[code] = trial[code]
    else
      let lower[code] = trial[code]
    end
    let code = code + 1
  end
  destroy all
  let step = step + 1
end

* thresholds and their share of the typical amplitude
let thr = 1000*sqrt(lower*upper)
let share = thr/(1000*nom)
let code = 0
while code < 6
  let t = thr[code]
  let s = share[code]
  echo "thr_code{$&code}_mvpp = $&t"
  echo "thr_code{$&code}_over_nominal = $&s"
  let code = code + 1
end

* disabled current
alter ven0 dc 0
tran 8p 10n 0 8p
meas tran ioff avg i(vsup0) from=5n to=10n
let ioff_na = -1e9*ioff
echo "current_off_na = $&ioff_na"
rusage totaltime
.endc
.end
