* outbuf testbench: swing in both modes, isolation, current and input load
.include build/hdr/tt.spice
.include build/netlist/outbuf.spice
.option method=trap
.csparam vsup={vdd}

vdd vdd 0 {vdd}

* bias
ibias vdd nbias 10u
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ILO tank, 600 mVppd at 4 GHz, and a quiet tank
vilo_p ilo_p 0 dc {vdd} sin({vdd} 0.15 4g) ac 1
vilo_n ilo_n 0 sin({vdd} -0.15 4g)
vtank_dc tank_dc 0 {vdd}

* oscbuf output, 1.2 Vppd at 800 MHz about 1.5 V, and a quiet one
vosc_p osc_p 0 dc 1.5 sin(1.5 0.3 800meg) ac 1
vosc_n osc_n 0 sin(1.5 -0.3 800meg)
vosc_dc osc_dc 0 1.5

vmode_x5 mode_x5 0 0
vmode_fb mode_fb 0 {vdd}
ven en 0 {vdd}

* x5 mode with both inputs running
vsup_x5 vdd_x5 0 {vdd}
ra1 ilo_p a_ilop 100
ra2 ilo_n a_ilon 100
ra3 osc_p a_oscp 300
ra4 osc_n a_oscn 300
xa a_ilop a_ilon a_oscp a_oscn mode_x5 en nbias a_outp a_outn vdd_x5 0 outbuf
ca1 a_outp 0 100f
ca2 a_outn 0 100f

* fallback mode with both inputs running
vsup_fb vdd_fb 0 {vdd}
rb1 ilo_p b_ilop 100
rb2 ilo_n b_ilon 100
rb3 osc_p b_oscp 300
rb4 osc_n b_oscn 300
xb b_ilop b_ilon b_oscp b_oscn mode_fb en nbias b_outp b_outn vdd_fb 0 outbuf
cb1 b_outp 0 100f
cb2 b_outn 0 100f

* x5 mode, tank quiet, oscillator leaks through the unselected pair
rc1 tank_dc c_ilop 100
rc2 tank_dc c_ilon 100
rc3 osc_p c_oscp 300
rc4 osc_n c_oscn 300
xc c_ilop c_ilon c_oscp c_oscn mode_x5 en nbias c_outp c_outn vdd 0 outbuf
cc1 c_outp 0 100f
cc2 c_outn 0 100f

* fallback mode, oscillator quiet, tank leaks through the unselected pair
rd1 ilo_p d_ilop 100
rd2 ilo_n d_ilon 100
rd3 osc_dc d_oscp 300
rd4 osc_dc d_oscn 300
xd d_ilop d_ilon d_oscp d_oscn mode_fb en nbias d_outp d_outn vdd 0 outbuf
cd1 d_outp 0 100f
cd2 d_outn 0 100f

.control
set num_threads=1

* swing and isolation
tran 1p 20n 0 5p
rusage trantime
let out_x5 = v(a_outp) - v(a_outn)
let out_fb = v(b_outp) - v(b_outn)
let leak_osc = v(c_outp) - v(c_outn)
let leak_ilo = v(d_outp) - v(d_outn)
meas tran x5_pp pp out_x5 from=10n to=20n
meas tran fb_pp pp out_fb from=10n to=20n
meas tran osc_leak_pp pp leak_osc from=10n to=20n
meas tran ilo_leak_pp pp leak_ilo from=10n to=20n
meas tran x5_min min out_x5 from=10n to=20n
meas tran x5_max max out_x5 from=10n to=20n
let swing_x5 = 1000*x5_pp
let swing_fb = 1000*fb_pp
let iso_osc = 20*log10(fb_pp/osc_leak_pp)
let iso_ilo = 20*log10(x5_pp/ilo_leak_pp)
echo "swing_x5_mvppd = $&swing_x5"
echo "swing_fb_mvppd = $&swing_fb"
echo "isolation_osc_in_x5_db = $&iso_osc"
echo "isolation_ilo_in_fb_db = $&iso_ilo"
meas tran ix5 avg i(vsup_x5) from=10n to=20n
meas tran ifb avg i(vsup_fb) from=10n to=20n
let cur_x5 = -1000*ix5
let cur_fb = -1000*ifb
echo "current_x5_ma = $&cur_x5"
echo "current_fb_ma = $&cur_fb"

* disabled current
alter ven dc 0
op
let ioff = -1e9*i(vsup_x5)
echo "current_off_na = $&ioff"
alter ven dc = $&vsup

* input load, selected and unselected pair
op
let hr_x5 = v(xa.src_x5)
let hr_fb = v(xb.src_fb)
echo "tail_drain_x5_v = $&hr_x5"
echo "tail_drain_fb_v = $&hr_fb"
ac lin 1 4g 4g
let cin_tank_x5 = abs(imag(i(vilo_p)/v(a_ilop)))/(2*pi*4e9)*1e15
echo "cin_tank_x5_ff = $&cin_tank_x5"
let cin_tank_fb = abs(imag(i(vilo_p)/v(b_ilop)))/(2*pi*4e9)*1e15
ac lin 1 800meg 800meg
let cin_osc_fb = abs(imag(i(vosc_p)/v(b_oscp)))/(2*pi*800e6)*1e15
echo "cin_osc_fb_ff = $&cin_osc_fb"
.endc
.end
