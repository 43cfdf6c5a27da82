power-up with rst_n low, a miss frame with a slow stop path and a reset mid-frame

* supplies rise together with rst_n held low
vdda vdda 0 pwl(0 0 20n {vdd})
vddd vddd 0 pwl(0 0 20n {vdd})
vdrv vdrv 0 pwl(0 0 20n {vdd})
ibias vdda ibias 1u

* a start pulse at 30 ns arrives while rst_n is still low and must do nothing
* The first frame starts 8 us after power-up, because the linear current's
* bias lines charge from 0.1 uA and were still settling 3.6 us after it.
vclk1 clk_a 0 pulse(0 {vdd} 24.975n 50p 50p 0.95n 2n 20)
vclk2 clk_b clk_a pulse(0 {vdd} 7994.975n 50p 50p 0.95n 2n 70)
vclk3 clk_src clk_b pulse(0 {vdd} 10464.975n 50p 50p 0.95n 2n 70)
vstart start_src 0 pwl(0 0 29.275n 0 29.325n {vdd} 31.275n {vdd} 31.325n 0
+ 7999.275n 0 7999.325n {vdd} 8001.275n {vdd} 8001.325n 0
+ 10469.275n 0 10469.325n {vdd} 10471.275n {vdd} 10471.325n 0)
vstop stop_src 0 pwl(0 0 10028.975n 0 10029.025n {vdd} 10032.975n {vdd} 10033.025n 0)
vrst rst_src 0 pwl(0 0 60n 0 60.05n {vdd} 11499n {vdd} 11499.05n 0 11504n 0 11504.05n {vdd})

xbclk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
xbstart start_src 0 0 vdrv vdrv start sky130_fd_sc_hd__buf_2
xbstop stop_src 0 0 vdrv vdrv stop sky130_fd_sc_hd__buf_2
xbrst rst_src 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2

vphoton photon 0 0
xspad spad_an photon spad_model

* blocks as in tac_top, but with the front end's stop through two delay cells
xbias vdda 0 ibias vbnc plin pbias tac_bias
xramp vdda 0 pbias vbnc ramp_en
+ step0 step1 step2 step3 step4 step5 step6 step7
+ step8 step9 step10 step11 step12 step13 step14 step15
+ step16 step17 step18 step19 step20 step21 step22 step23
+ step24 step25 step26 step27 step28 step29 step30 step31
+ ramp tac_ramp
xcore vdda 0 plin ibias ramp track trackb ghold gdump out tac_core
xphase vdda 0 ibias pretrack det_en log_end track trackb ghold gdump tac_phase
xslow1 stop 0 0 vdda vdda stop_mid sky130_fd_sc_hd__dlygate4sd3_1
xslow2 stop_mid 0 0 vdda vdda stop_fe sky130_fd_sc_hd__dlygate4sd3_1
xfe vdda 0 ibias spad_an arm stop_fe 0 rst_n det_en hit tac_spad_fe
xseq vddd 0 clk rst_n start stop ramp_en log_end pretrack arm
+ step0 step1 step2 step3 step4 step5 step6 step7
+ step8 step9 step10 step11 step12 step13 step14 step15
+ step16 step17 step18 step19 step20 step21 step22 step23
+ step24 step25 step26 step27 step28 step29 step30 step31
+ fe_stop fe_cal 0 0 0 0 0 0 0
+ tac_seq
xadc out 0 vdda 0 adc_input

.option klu
.save v(clk) v(vdda) v(out) v(stop) v(stop_fe) v(rst_n) v(det_en) v(log_end) v(track) v(plin)
.tran 2n 11620n

.control
run
meas tran vsup find v(vdda) at=50n
let vh = vsup / 2
let errors = 0

* linear bias settling after power-up
meas tran plin_2u find v(plin) at=2u
meas tran plin_5u find v(plin) at=5u
meas tran plin_end find v(plin) at=7.9u
let plin_gap_2u_mv = (plin_2u - plin_end) * 1e3
let plin_gap_5u_mv = (plin_5u - plin_end) * 1e3
echo "plin_gap_2u_mv = $&plin_gap_2u_mv"
echo "plin_gap_5u_mv = $&plin_gap_5u_mv"

* power-up and the start pulse under reset
meas tran det_powerup max v(det_en) from=20n to=95n
meas tran track_powerup max v(track) from=20n to=95n
meas tran log_end_powerup min v(log_end) from=20n to=95n
echo "det_powerup_v = $&det_powerup"
echo "track_powerup_v = $&track_powerup"
if det_powerup > vh
  let errors = errors + 1
  echo "check failed: det_en rises under reset"
end
if track_powerup > vh
  let errors = errors + 1
  echo "check failed: track rises under reset"
end
if log_end_powerup < vh
  let errors = errors + 1
  echo "check failed: log_end is low under reset"
end

* miss frame, shot at 8029 ns and stop at 10029 ns, with the slow stop path
meas tran t_stop when v(stop)=vh rise=1 from=9900n
meas tran t_stop_fe when v(stop_fe)=vh rise=1 from=9900n
meas tran t_det_fall when v(det_en)=vh fall=1 from=9900n
meas tran track_stop max v(track) from=10020n to=10050n
meas tran out_top find v(out) at=10029n
meas tran out_kept find v(out) at=10038n
meas tran out_late find v(out) at=10460n
let stop_path_ns = (t_stop_fe - t_stop) * 1e9
let stop_to_det_ns = (t_det_fall - t_stop) * 1e9
let stop_step_mv = (out_kept - out_top) * 1e3
let miss_kept_mv = (out_late - out_kept) * 1e3
echo "stop_path_ns = $&stop_path_ns"
echo "stop_to_det_ns = $&stop_to_det_ns"
echo "stop_step_mv = $&stop_step_mv"
echo "miss_kept_mv = $&miss_kept_mv"
if track_stop > vh
  let errors = errors + 1
  echo "check failed: track pulses at a slow stop"
end
if abs(miss_kept_mv) > 1
  let errors = errors + 1
  echo "check failed: the miss frame does not keep its top with a slow stop"
end

* reset 1 us after the second shot at 10499 ns
meas tran det_after_reset max v(det_en) from=11505n to=11620n
meas tran track_reset max v(track) from=11490n to=11620n
meas tran log_end_reset min v(log_end) from=11490n to=11620n
meas tran out_reset find v(out) at=11506n
meas tran out_after find v(out) at=11620n
let reset_kept_mv = (out_after - out_reset) * 1e3
echo "reset_kept_mv = $&reset_kept_mv"
if det_after_reset > vh
  let errors = errors + 1
  echo "check failed: det_en stays high after reset"
end
if track_reset > vh
  let errors = errors + 1
  echo "check failed: track pulses at reset"
end
if log_end_reset < vh
  let errors = errors + 1
  echo "check failed: log_end falls at reset"
end
if abs(reset_kept_mv) > 1
  let errors = errors + 1
  echo "check failed: the held value moves after reset"
end

echo "errors = $&errors"
rusage totalcputime
.endc
.end
