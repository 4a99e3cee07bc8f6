ilfm trim bench: tank resonance at each trim code, no injection
.include build/hdr/tt.spice
.include build/netlist/ilfm.spice
.include build/netlist/pkdet.spice
.include build/netlist/outbuf.spice
.include spice/coils.spice
.include spice/mult_core.spice
.option method=trap

* supply and bias
vsup vdd 0 {vdd}
ibias vdd nbias 10u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
ven en 0 {vdd}
ven_out en_out 0 {vdd}
vmode mode 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vthr0 thr0 0 0
vthr1 thr1 0 0
vthr2 thr2 0 0
vclk clk 0 0

* inputs parked at the buffer common mode
vinp inp_src 0 dc 1.5 ac 0
vinn inn_src 0 dc 1.5
rsrc_p inp_src inp 100
rsrc_n inn_src inn 100

* the core as the IP wires it: trim bits, coil, peak detector and output buffer on the tank
xmult inp inn trim0 trim1 trim2 en nbias clk thr0 thr1 thr2 tankp tankn pk_hi vdd 0 mult_core
vpark park 0 1.5
xout tankp tankn park park mode en_out nbias outp outn tune1_p tune1_n tune2_p tune2_n vdd 0 outbuf
xcoil_pre1 tune1_p tune1_n vdd 0 coil_pre
xcoil_pre2 tune2_p tune2_n vdd 0 coil_pre
cl_p outp 0 100f
cl_n outn 0 100f

itest tankn tankp dc 0 ac 1

.control
set num_threads=1

* Results kept across analyses live in the const plot.
setplot const
let fhigh = 0
let flow = 0
let vhigh = 0
let fprev = 0
let fall_min = 1e12
let missing = 0
setplot

op
let vhigh = v(vdd)
let idd_ma = -1000*i(vsup) - 0.01
let v_ilo_tail = v(xmult.xilfm.ilo_tail)
let v_pg_tail = v(xmult.xilfm.pg_tail)
print idd_ma v_ilo_tail v_pg_tail

* A peak on a sweep end means the tank lies outside the sweep, and a failed meas would keep
* the last code's value, so both leave the code's figures unprinted and its row fails. The
* ILO pair's loop gain is the ilfm bench's.
foreach code 0 1 2 3 4 5 6 7
  alter vtrim0 dc = vhigh*($code % 2)
  alter vtrim1 dc = vhigh*(floor($code/2) % 2)
  alter vtrim2 dc = vhigh*floor($code/4)
  ac lin 1001 3e9 5e9
  let z = mag(v(tankp)-v(tankn))
  let fpeak = 0
  let zmax = 0
  meas ac fpeak max_at z
  meas ac zmax max z
  let fstart = real(frequency[0])
  let fstop = real(frequency[length(frequency)-1])
  let inside = 0
  if fpeak > fstart
    if fpeak < fstop
      let inside = 1
    end
  end
  if inside
    let fghz = fpeak/1e9
    echo "f_code$code = $&fghz"
    if $code = 0
      let fhigh = fpeak
    end
    if $code = 7
      let flow = fpeak
    end
    if $code > 0
      let fall = fprev - fpeak
      if fall < fall_min
        let fall_min = fall
      end
    end
    let fprev = fpeak
  else
    echo "trim code $code: no tank peak inside the sweep (meas gave $&fpeak Hz)"
    let missing = 1
  end
end

* The search takes runs of adjacent codes, so each code must sit below the one before.
if missing = 0
  let trim_step = fall_min/1e6
  echo "trim_step_mhz = $&trim_step"
end
* span_ok applies at tt, target_ok (3.90 to 4.10 GHz inside the span) at every corner
let span_ok = (flow <= 3.68e9) & (fhigh >= 4.35e9)
let target_ok = (flow <= 3.9e9) & (fhigh >= 4.1e9)
print span_ok target_ok

* input capacitance at the crossing point
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vinp ac = 1
ac lin 1 800e6 800e6
let cin_ff = -1e15*imag(i(vinp))/(2*pi*800e6)
print cin_ff

* off current, the output buffer off too
alter ven dc = 0
alter ven_out dc = 0
op
let idd_off_ua = -1e6*i(vsup) - 10
print idd_off_ua
.endc
.end
