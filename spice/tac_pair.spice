.subckt tac_pair vdda vddd vss ibias clk rst_n start stop spad_an_a spad_an_b out_a out_b hit_a hit_b
+ mode0 mode1 cal0 cal1 cal2 cal3 cal4

* shared bias, ramp generator and sequencer
xbias vdda vss ibias vbnc plin pbias tac_bias
xramp vdda vss pbias vbnc ramp_en
+ step0 step1 step2 step3 step4 step5 step6 step7
+ step8 step9 step10 step11 step12 step13 step14 step15
+ step16 step17 step18 step19 step20 step21 step22 step23
+ step24 step25 step26 step27 step28 step29 step30 step31
+ ramp tac_ramp
xseq vddd vss clk rst_n start stop ramp_en log_end pretrack arm
+ step0 step1 step2 step3 step4 step5 step6 step7
+ step8 step9 step10 step11 step12 step13 step14 step15
+ step16 step17 step18 step19 step20 step21 step22 step23
+ step24 step25 step26 step27 step28 step29 step30 step31
+ fe_stop fe_cal mode0 mode1 cal0 cal1 cal2 cal3 cal4
+ tac_seq

* column a
xcore_a vdda vss plin ibias ramp track_a trackb_a ghold_a gdump_a out_a tac_core
xphase_a vdda vss ibias pretrack det_en_a log_end track_a trackb_a ghold_a gdump_a tac_phase
xfe_a vdda vss ibias spad_an_a arm fe_stop fe_cal rst_n det_en_a hit_a tac_spad_fe

* column b
xcore_b vdda vss plin ibias ramp track_b trackb_b ghold_b gdump_b out_b tac_core
xphase_b vdda vss ibias pretrack det_en_b log_end track_b trackb_b ghold_b gdump_b tac_phase
xfe_b vdda vss ibias spad_an_b arm fe_stop fe_cal rst_n det_en_b hit_b tac_spad_fe
.ends tac_pair
