* sopquint top: the analog blocks and the control logic in kit cells
* The logic's subcircuit comes from make top-netlist (build/top/sopquint_logic.spice), which a
* deck includes beside the analog netlists and a model header.

.subckt sopquint ref_clk rst_n
+ reg_addr0 reg_addr1 reg_addr2 reg_addr3
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7 reg_we
+ reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4 reg_rdata5 reg_rdata6 reg_rdata7
+ lock cal_fault clk_out_p clk_out_n vdd vss

xlogic ref_clk rst_n reg_addr0 reg_addr1 reg_addr2 reg_addr3
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7 reg_we
+ reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4 reg_rdata5 reg_rdata6 reg_rdata7
+ lock cal_fault fb d200 lock_wide pk_hi vlow vhigh
+ band0 band1 band2 band3 trim0 trim1 trim2 thr0 thr1 thr2 icp0 icp1 icp2
+ en_bias en_vco en_ilfm en_out hold mode vdd vss sopquint_logic

xanalog ref_clk clk_out_p clk_out_n
+ band0 band1 band2 band3 trim0 trim1 trim2 thr0 thr1 thr2 icp0 icp1 icp2
+ en_bias en_vco en_ilfm en_out hold mode
+ fb d200 lock_wide pk_hi vlow vhigh vdd vss sopquint_analog

* wire loads, logic to the analog blocks, 10 fF for about 100 um of route each
cw_band0 band0 vss 10f
cw_band1 band1 vss 10f
cw_band2 band2 vss 10f
cw_band3 band3 vss 10f
cw_trim0 trim0 vss 10f
cw_trim1 trim1 vss 10f
cw_trim2 trim2 vss 10f
cw_thr0 thr0 vss 10f
cw_thr1 thr1 vss 10f
cw_icp0 icp0 vss 10f
cw_icp1 icp1 vss 10f
cw_icp2 icp2 vss 10f
cw_en_bias en_bias vss 10f
cw_en_vco en_vco vss 10f
cw_en_ilfm en_ilfm vss 10f
cw_en_out en_out vss 10f
cw_hold hold vss 10f
cw_mode mode vss 10f
cw_fb fb vss 10f
cw_d200 d200 vss 10f
cw_lock_wide lock_wide vss 10f
cw_pk_hi pk_hi vss 10f
cw_vlow vlow vss 10f
cw_vhigh vhigh vss 10f
.ends sopquint
