* outbuf testbench: swing in both modes, isolation, current and input load
.include build/hdr/tt.spice
.include build/netlist/outbuf.spice
.include spice/coils.spice
.option method=trap
.csparam vsup={vdd}

* The tank swing at the fifth harmonic follows the corner, so it is picked from
* the header supply: 120 mVppd at ss, 190 at tt, 370 at ff.
.param tank_vppd={vdd < 1.75 ? 0.12 : vdd > 1.85 ? 0.37 : 0.19}
.param small_vppd=0.12
.csparam tank_in={tank_vppd}

vdd vdd 0 {vdd}

* bias
ibias vdd nbias 10u
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ILO tank at the corner swing, a small one and a quiet one
vtank_p tank_p 0 dc {vdd} sin({vdd} {tank_vppd/4} 4g) ac 1
vtank_n tank_n 0 dc {vdd} sin({vdd} {-tank_vppd/4} 4g) ac 1 180
vsmall_p small_p 0 sin({vdd} {small_vppd/4} 4g)
vsmall_n small_n 0 sin({vdd} {-small_vppd/4} 4g)
vtank_dc tank_dc 0 {vdd}

* oscbuf output at its lowest swing and common mode, and a quiet one
vosc_p osc_p 0 dc 1.31 sin(1.31 0.34 800meg) ac 1
vosc_n osc_n 0 dc 1.31 sin(1.31 -0.34 800meg) ac 1 180
vosc_dc osc_dc 0 1.31

vmode_x5 mode_x5 0 0
vmode_fb mode_fb 0 {vdd}
ven en 0 {vdd}

* x5 mode at the corner swing
vsup_x5 vdd_x5 0 {vdd}
ra1 tank_p a_ilop 100
ra2 tank_n a_ilon 100
ra3 osc_p a_oscp 300
ra4 osc_n a_oscn 300
xa a_ilop a_ilon a_oscp a_oscn mode_x5 en nbias a_outp a_outn a_t1p a_t1n a_t2p a_t2n vdd_x5 0 outbuf
xca1 a_t1p a_t1n vdd_x5 0 coil_pre
xca2 a_t2p a_t2n vdd_x5 0 coil_pre
ca1 a_outp 0 100f
ca2 a_outn 0 100f

* x5 mode at the small swing
rs1 small_p s_ilop 100
rs2 small_n s_ilon 100
rs3 osc_p s_oscp 300
rs4 osc_n s_oscn 300
xs s_ilop s_ilon s_oscp s_oscn mode_x5 en nbias s_outp s_outn s_t1p s_t1n s_t2p s_t2n vdd 0 outbuf
xcs1 s_t1p s_t1n vdd 0 coil_pre
xcs2 s_t2p s_t2n vdd 0 coil_pre
cs1 s_outp 0 100f
cs2 s_outn 0 100f

* fallback mode, tank quiet as with the ILFM off
vsup_fb vdd_fb 0 {vdd}
rb1 tank_dc b_ilop 100
rb2 tank_dc b_ilon 100
rb3 osc_p b_oscp 300
rb4 osc_n b_oscn 300
xb b_ilop b_ilon b_oscp b_oscn mode_fb en nbias b_outp b_outn b_t1p b_t1n b_t2p b_t2n vdd_fb 0 outbuf
xcb1 b_t1p b_t1n vdd_fb 0 coil_pre
xcb2 b_t2p b_t2n vdd_fb 0 coil_pre
cb1 b_outp 0 100f
cb2 b_outn 0 100f

* x5 mode, tank quiet, oscillator leaks through the unselected pair
rc1 tank_dc c_ilop 100
rc2 tank_dc c_ilon 100
rc3 osc_p c_oscp 300
rc4 osc_n c_oscn 300
xc c_ilop c_ilon c_oscp c_oscn mode_x5 en nbias c_outp c_outn c_t1p c_t1n c_t2p c_t2n vdd 0 outbuf
xcc1 c_t1p c_t1n vdd 0 coil_pre
xcc2 c_t2p c_t2n vdd 0 coil_pre
cc1 c_outp 0 100f
cc2 c_outn 0 100f

* fallback mode, oscillator quiet, tank leaks through the idle pre-amplifiers
rd1 tank_p d_ilop 100
rd2 tank_n d_ilon 100
rd3 osc_dc d_oscp 300
rd4 osc_dc d_oscn 300
xd d_ilop d_ilon d_oscp d_oscn mode_fb en nbias d_outp d_outn d_t1p d_t1n d_t2p d_t2n vdd 0 outbuf
xcd1 d_t1p d_t1n vdd 0 coil_pre
xcd2 d_t2p d_t2n vdd 0 coil_pre
cd1 d_outp 0 100f
cd2 d_outn 0 100f

.control
set num_threads=1

* operating point
op
let tail_out = v(xa.src_x5)
let tail_pre1 = v(xa.x1.src)
let tail_pre2 = v(xa.x2.src)
let tail_fb = v(xb.src_fb)
let vth_out = @m.xa.xm23.msky130_fd_pr__nfet_01v8_lvt[vth]
echo "tail_drain_x5_v = $&tail_out"
echo "tail_drain_pre1_v = $&tail_pre1"
echo "tail_drain_pre2_v = $&tail_pre2"
echo "tail_drain_fb_v = $&tail_fb"
echo "vth_out_pair_v = $&vth_out"

* input load per side, differential drive
ac lin 1 4g 4g
let cin_tank_x5 = imag((v(tank_p) - v(a_ilop))/100/v(a_ilop))/(2*pi*4e9)*1e15
echo "cin_tank_x5_ff = $&cin_tank_x5"
ac lin 1 800meg 800meg
let cin_osc_fb = imag((v(osc_p) - v(b_oscp))/300/v(b_oscp))/(2*pi*800e6)*1e15
echo "cin_osc_fb_ff = $&cin_osc_fb"

* swing and isolation
tran 1p 10n 0 2p
rusage trantime
let out_x5 = v(a_outp) - v(a_outn)
let out_small = v(s_outp) - v(s_outn)
let out_fb = v(b_outp) - v(b_outn)
let leak_osc = v(c_outp) - v(c_outn)
let leak_ilo = v(d_outp) - v(d_outn)
let pre1 = v(a_t1p) - v(a_t1n)
let pre2 = v(a_t2p) - v(a_t2n)
meas tran x5_pp pp out_x5 from=5n to=10n
meas tran small_pp pp out_small from=5n to=10n
meas tran fb_pp pp out_fb from=5n to=10n
meas tran osc_leak_pp pp leak_osc from=5n to=10n
meas tran ilo_leak_pp pp leak_ilo from=5n to=10n
meas tran pre1_pp pp pre1 from=5n to=10n
meas tran pre2_pp pp pre2 from=5n to=10n
let swing_x5 = 1000*x5_pp
let swing_small = 1000*small_pp
let swing_fb = 1000*fb_pp
let swing_pre1 = 1000*pre1_pp
let swing_pre2 = 1000*pre2_pp
let tank_mv = 1000*tank_in
let iso_osc = 20*log10(fb_pp/osc_leak_pp)
let iso_ilo = 20*log10(x5_pp/ilo_leak_pp)
echo "tank_in_mvppd = $&tank_mv"
echo "swing_x5_mvppd = $&swing_x5"
echo "swing_x5_small_mvppd = $&swing_small"
echo "swing_fb_mvppd = $&swing_fb"
echo "swing_pre1_mvppd = $&swing_pre1"
echo "swing_pre2_mvppd = $&swing_pre2"
echo "isolation_osc_in_x5_db = $&iso_osc"
echo "isolation_ilo_in_fb_db = $&iso_ilo"

* output pair gate above drain, saturation margin against vth_out_pair_v
let gate_drain = v(a_t2p) - v(a_outn)
meas tran vgd_max max gate_drain from=5n to=10n
echo "vgd_out_max_v = $&vgd_max"

* supply current
meas tran ix5 avg i(vsup_x5) from=5n to=10n
meas tran ifb avg i(vsup_fb) from=5n to=10n
let cur_x5 = -1000*ix5
let cur_fb = -1000*ifb
echo "current_x5_ma = $&cur_x5"
echo "current_fb_ma = $&cur_fb"

* disabled current
alter ven dc 0
op
let ioff = -1e9*(i(vsup_x5) + i(vsup_fb))
echo "current_off_na = $&ioff"
.endc
.end
