* vco tuning table, every band code at vtune 0.4, 0.85 and 1.3 V

.include build/hdr/tt.spice
.include build/netlist/vco.spice
.include build/netlist/oscbuf.spice
.include spice/coils.spice

vvco vdd_vco 0 {vdd}
vbuf vdd_buf 0 {vdd}
ven en 0 {vdd}
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vb3 band3 0 0

vtune tune_src 0 0.85
rfilter tune_src vtune 2k
cfilter vtune 0 0.2p

iref vdd_buf nbias 10u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

xvco outp outn vtune band0 band1 band2 band3 en vdd_vco 0 vco
xcoil outp outn vdd_vco 0 coil_vco
xbuf outp outn clkp clkn nbias en vdd_buf 0 oscbuf
cloadp clkp 0 230f
cloadn clkn 0 230f

.ic v(outp)={vdd+0.0005} v(outn)={vdd-0.0005}
.option method=trap

.control
set num_threads=1
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set tunes = ( 400 850 1300 )
let supply = @vvco[dc]

foreach code $codes
  let c = $code
  let d0 = c-2*floor(c/2)
  let d1 = floor(c/2)-2*floor(c/4)
  let d2 = floor(c/4)-2*floor(c/8)
  let d3 = floor(c/8)
  alter vb0 dc = d0*supply
  alter vb1 dc = d1*supply
  alter vb2 dc = d2*supply
  alter vb3 dc = d3*supply

  foreach tune $tunes
    let vt = $tune/1000
    alter vtune dc = vt
    tran 16p 70n 0 16p
    let vtank = v(outp)-v(outn)
    meas tran t_first when vtank=0 rise=1 from=50n
    meas tran t_last when vtank=0 rise=11 from=50n
    let freq_mhz = 10/(t_last-t_first)/1e6
    echo "freq_mhz_c{$code}_{$tune}mv = $&freq_mhz"
    destroy all
  end
end
rusage trantime
.endc

.end
