* sopquint loop on behavioural blocks, 500 ps reference step

.param vdd=1.8 icp=720u kvco=20e6 f0=800e6 v0=0.85 nfb=8
.param tstep_ref=100n step=500p

* reference, 50 ohm source, 100 ps edges, delayed by step after 10 cycles
vref refs 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vrefd refd 0 pulse(0 {vdd} {2n+step} 100p 100p 4.9n 10n)
bsel refm 0 v = time < {tstep_ref+2n-1n} ? v(refs) : v(refd)
rref refm ref 50
cref ref 0 5f

* phase-frequency detector, flip-flops with a 200 ps reset
aref [ref] [refd_d] adc
afb [fb] [fb_d] adc
aup one_d refd_d null rst up_d nul1 dff
adn one_d fb_d null rst dn_d nul2 dff
arst [up_d dn_d] rst and200
aone one_d hi
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model and200 d_and(rise_delay=200p fall_delay=20p)
.model hi d_pullup(load=0)
aupa [up_d] [up] dac
adna [dn_d] [dn] dac
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)

* pump
bcp 0 vctrl i = {icp}*(v(up)-v(dn))/1.8

* filter
r1 vctrl n1 7.5k
c1 n1 0 134p
c2 vctrl 0 0.3p
r3 vctrl vtune 2k
c3 vtune 0 1.2p

* oscillator and divide-by-8, excess phase in fb cycles
bphi 0 phiex i = {kvco}*(v(vtune)-{v0})/{nfb} + ({f0}-800e6)/{nfb}
cphi phiex 0 1
rphi phiex 0 1e12
bfb fb 0 v = {vdd/2}*(1+tanh(8*sin(2*pi*(1e8*time - 0.2 + v(phiex)))))

.ic v(vctrl)={v0} v(n1)={v0} v(vtune)={v0} v(phiex)=0
.option method=trap
.control
set num_threads=1
tran 2p 3.7u 0 20p uic
set wr_singlescale
set wr_vecnames
wrdata build/loop_behav.txt v(ref) v(fb) v(vctrl)
.endc
.end
