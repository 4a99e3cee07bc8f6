ilfm testbench: fifth harmonic, HRR and decay at 780, 800 and 820 MHz
.include build/hdr/tt.spice
.include build/netlist/ilfm.spice
.include spice/coils.spice
.option method=trap

* The drive stops on a zero crossing at tstop. Half of a 15 mV differential
* offset goes on each side, because a perfectly matched drive shows no even
* harmonics at all.
.param fin=800e6 tstop={48/fin} offset=15m
.param vcm=1.5 vamp=0.3

* supply and bias
vsup vdd 0 {vdd}
ibias vdd nbias 10u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
ven en 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0

* oscillator buffer stand-in, 1.2 Vppd through 100 ohm a side
bdrive_p inp_src 0 v = vcm + offset/2 + vamp*sin(2*pi*fin*time)*(time < tstop ? 1 : 0)
bdrive_n inn_src 0 v = vcm - offset/2 - vamp*sin(2*pi*fin*time)*(time < tstop ? 1 : 0)
rsrc_p inp_src inp 100
rsrc_n inn_src inn 100

xilfm inp inn tankp tankn trim0 trim1 trim2 en nbias vdd 0 ilfm
xcoil tankp tankn vdd 0 coil_ilo

* peak detector and output buffer inputs
cpkdet_p tankp 0 20f
cpkdet_n tankn 0 20f
coutbuf_p tankp 0 30f
coutbuf_n tankn 0 30f

* test current for the tank scan, zero in the transient
itest tankn tankp dc 0 ac 1

.control
set num_threads=1

* Bookkeeping vectors live in the const plot, so they survive each new analysis.
setplot const
let ftank = vector(8)
let zpeak = vector(8)
let fins = vector(3)
let tries = vector(2)
let code = 0
let nf = 0
let nt = 0
let k = 0
let first = 0
let second = 0
let trial = 0
let bestcode = 0
let besth5 = 0
let fnow = 0
let tper = 0
let tend = 0
let tidle = 0
let tfinal = 0
let tfrom = 0
let scale = 0
let gm_ilo = 0
let vhigh = 0
setplot

* off current
alter ven dc = 0
op
let vhigh = v(vdd)
let idd_off_ua = -i(vsup)*1e6 - 10
print idd_off_ua
alter ven dc = vhigh
op
let gm_ilo = @m.xilfm.xm5.msky130_fd_pr__nfet_01v8[gm]

* tank scan, one resonance a code
let code = 0
while code < 8
  alter vtrim0 dc = vhigh*(code % 2)
  alter vtrim1 dc = vhigh*(floor(code/2) % 2)
  alter vtrim2 dc = vhigh*(floor(code/4))
  ac lin 601 3e9 5e9
  let z = mag(v(tankp)-v(tankn))
  meas ac fpeak max_at z
  meas ac zmax max z
  let ftank[code] = fpeak
  let zpeak[code] = zmax
  let code = code + 1
end
print ftank zpeak

* Small-signal loop gain of the ILO pair: the peak tank impedance with the
* pair active is 1/(gloss - gm/2), so gm/2 over gloss follows from it.

* Try the two codes whose resonance is nearest 5 x fin and keep the larger
* fifth harmonic.
let fins[0] = 780e6
let fins[1] = 800e6
let fins[2] = 820e6
let nf = 0
while nf < 3
  let dist = abs(ftank - 5*fins[nf])
  let first = 0
  let k = 1
  while k < 8
    if dist[k] < dist[first]
      let first = k
    end
    let k = k + 1
  end
  if first = 0
    let second = 1
  else
    if first = 7
      let second = 6
    else
      if dist[first - 1] < dist[first + 1]
        let second = first - 1
      else
        let second = first + 1
      end
    end
  end
  let tries[0] = first
  let tries[1] = second
  let bestcode = -1
  let besth5 = 0
  let nt = 0
  while nt < 2
    let trial = tries[nt]
    let fnow = fins[nf]
    alterparam fin = $&fnow
    reset
    alter vtrim0 dc = vhigh*(trial % 2)
    alter vtrim1 dc = vhigh*(floor(trial/2) % 2)
    alter vtrim2 dc = vhigh*(floor(trial/4))
    let tper = 1/fnow
    let tend = 48*tper
    let tidle = tend + 20n
    let tfinal = tidle + 1n
    tran 2p $&tfinal 0 2p

    * DFT over the last eight input cycles before the stop
    let vd = v(tankp) - v(tankn)
    let tfrom = tend - 8*tper
    let w = 2*pi*fnow
    let c4 = vd*cos(4*w*time)
    let s4 = vd*sin(4*w*time)
    let c5 = vd*cos(5*w*time)
    let s5 = vd*sin(5*w*time)
    let c6 = vd*cos(6*w*time)
    let s6 = vd*sin(6*w*time)
    meas tran ic4 integ c4 from=$&tfrom to=$&tend
    meas tran is4 integ s4 from=$&tfrom to=$&tend
    meas tran ic5 integ c5 from=$&tfrom to=$&tend
    meas tran is5 integ s5 from=$&tfrom to=$&tend
    meas tran ic6 integ c6 from=$&tfrom to=$&tend
    meas tran is6 integ s6 from=$&tfrom to=$&tend
    let scale = 2/(8*tper)
    let a4 = scale*sqrt(ic4^2 + is4^2)
    let a5 = scale*sqrt(ic5^2 + is5^2)
    let a6 = scale*sqrt(ic6^2 + is6^2)
    let h5_mvpp = 2000*a5
    let hrr4_db = 20*log10(a5/a4)
    let hrr6_db = 20*log10(a5/a6)
    meas tran idd avg i(vsup) from=$&tfrom to=$&tend
    let idd_ma = -1000*idd - 0.01
    meas tran vidle pp vd from=$&tidle to=$&tfinal
    let idle_mv = 500*vidle
    let fin_mhz = fnow/1e6
    let trim_code = trial
    let ftank_ghz = ftank[trial]/1e9
    let loop_gain = gm_ilo/2/(1/zpeak[trial] + gm_ilo/2)
    print fin_mhz trim_code ftank_ghz loop_gain h5_mvpp hrr4_db hrr6_db idle_mv idd_ma
    rusage time
    if a5 > besth5
      let besth5 = a5
      let bestcode = trial
    end
    let nt = nt + 1
  end
  let best_code = bestcode
  let best_h5_mvpp = 2000*besth5
  print fin_mhz best_code best_h5_mvpp
  let nf = nf + 1
end
.endc
.end
