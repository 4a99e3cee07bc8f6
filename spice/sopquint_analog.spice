* sopquint analog top: every analog block, the logic's nets as ports

.subckt sopquint_analog ref_clk clk_out_p clk_out_n
+ band0 band1 band2 band3 trim0 trim1 trim2 thr0 thr1 thr2 icp0 icp1 icp2
+ en_bias en_vco en_ilfm en_out hold mode
+ fb d200 lock_wide pk_hi vlow vhigh vdd vss

* bias
xiref en_bias nbias icp vdd vss iref

* phase loop
xpfd ref_clk fb up upb dn dnb lock_wide hold vdd vss pfd
xcp up upb dn dnb icp icp0 icp1 icp2 vctrl vdd vss cp
xlpf vctrl vtune hold vdd vss lpf
xwin vctrl en_vco nbias vlow vhigh vdd vss vwin
xosc vtune band0 band1 band2 band3 en_vco nbias oscp oscn fb d200 vdd vss osc_core

* multiplier and output
xmult oscp oscn trim0 trim1 trim2 en_ilfm nbias ref_clk thr0 thr1 thr2 tankp tankn pk_hi vdd vss mult_core
xout tankp tankn oscp oscn mode en_out nbias clk_out_p clk_out_n tune1_p tune1_n tune2_p tune2_n vdd vss outbuf
xcoil_pre1 tune1_p tune1_n vdd vss coil_pre
xcoil_pre2 tune2_p tune2_n vdd vss coil_pre

* wire loads between blocks
cw_vctrl vctrl vss 15f
cw_vtune vtune vss 10f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_fb fb vss 10f
cw_nbias nbias vss 40f
cw_icp icp vss 10f
.ends sopquint_analog
