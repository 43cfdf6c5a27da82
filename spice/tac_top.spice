.subckt tac_top vdda vddd vss ibias clk rst_n start stop spad_an out hit
+ mode0 mode1 cal0 cal1 cal2 cal3 cal4

xbias vdda vss ibias vbnc plin pbias tac_bias
xramp vdda vss pbias vbnc ramp_en
+ step0 step1 step2 step3 step4 step5 step6 step7
+ step8 step9 step10 step11 step12 step13 step14 step15
+ step16 step17 step18 step19 step20 step21 step22 step23
+ step24 step25 step26 step27 step28 step29 step30 step31
+ ramp tac_ramp
xcore vdda vss plin ibias ramp track trackb ghold gdump out tac_core
xphase vdda vss ibias pretrack det_en log_end track trackb ghold gdump tac_phase
xfe vdda vss ibias spad_an arm fe_stop fe_cal rst_n det_en hit tac_spad_fe
xseq vddd vss clk rst_n start stop ramp_en log_end pretrack arm
+ step0 step1 step2 step3 step4 step5 step6 step7
+ step8 step9 step10 step11 step12 step13 step14 step15
+ step16 step17 step18 step19 step20 step21 step22 step23
+ step24 step25 step26 step27 step28 step29 step30 step31
+ fe_stop fe_cal mode0 mode1 cal0 cal1 cal2 cal3 cal4
+ tac_seq
.ends tac_top
