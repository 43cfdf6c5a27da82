power-up with rst_n low, a miss frame with a slow stop path and a reset mid-frame

* supplies rise together with rst_n held low
vdda vdda 0 pwl(0 0 20n {vdd})
vddd vddd 0 pwl(0 0 20n {vdd})
vdrv vdrv 0 pwl(0 0 20n {vdd})
ibias vdda ibias 1u

* a start pulse at 30 ns arrives while rst_n is still low and must do nothing
vclk1 clk_a 0 pulse(0 {vdd} 24.975n 50p 50p 0.95n 2n 20)
vclk2 clk_b clk_a pulse(0 {vdd} 94.975n 50p 50p 0.95n 2n 70)
vclk3 clk_src clk_b pulse(0 {vdd} 2564.975n 50p 50p 0.95n 2n 70)
vstart start_src 0 pwl(0 0 29.975n 0 30.025n {vdd} 31.975n {vdd} 32.025n 0
+ 99.975n 0 100.025n {vdd} 101.975n {vdd} 102.025n 0
+ 2569.975n 0 2570.025n {vdd} 2571.975n {vdd} 2572.025n 0)
vstop stop_src 0 pwl(0 0 2128.975n 0 2129.025n {vdd} 2132.975n {vdd} 2133.025n 0)
vrst rst_src 0 pwl(0 0 60n 0 60.05n {vdd} 3599n {vdd} 3599.05n 0 3604n 0 3604.05n {vdd})

xbclk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
xbstart start_src 0 0 vdrv vdrv start sky130_fd_sc_hd__buf_2
xbstop stop_src 0 0 vdrv vdrv stop sky130_fd_sc_hd__buf_2
xbrst rst_src 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2

vphoton photon 0 0
xspad spad_an photon spad_model

* blocks as in tac_top, but with the front end's stop through two delay cells
xbias vdda 0 ibias vbnc plin plinc pbias tac_bias
xramp vdda 0 pbias ramp_en
+ step0 step1 step2 step3 step4 step5 step6 step7
+ step8 step9 step10 step11 step12 step13 step14 step15
+ step16 step17 step18 step19 step20 step21 step22 step23
+ step24 step25 step26 step27 step28 step29 step30 step31
+ ramp tac_ramp
xcore vdda 0 vbnc plin plinc ibias ramp pretrack det_en log_end out tac_core
xslow1 stop 0 0 vdda vdda stop_mid sky130_fd_sc_hd__dlygate4sd3_1
xslow2 stop_mid 0 0 vdda vdda stop_fe sky130_fd_sc_hd__dlygate4sd3_1
xfe vdda 0 ibias spad_an arm stop_fe rst_n det_en tac_spad_fe
xseq vddd 0 clk rst_n start stop ramp_en log_end pretrack arm
+ step0 step1 step2 step3 step4 step5 step6 step7
+ step8 step9 step10 step11 step12 step13 step14 step15
+ step16 step17 step18 step19 step20 step21 step22 step23
+ step24 step25 step26 step27 step28 step29 step30 step31
+ tac_seq
xadc out 0 vdda 0 adc_input

.option klu
.save v(clk) v(vdda) v(out) v(stop) v(stop_fe) v(rst_n) v(det_en) v(log_end) v(xcore.track)
.tran 2n 3720n

.control
run
meas tran vsup find v(vdda) at=50n
let vh = vsup / 2
let errors = 0

* power-up and the start pulse under reset
meas tran det_powerup max v(det_en) from=20n to=95n
meas tran track_powerup max v(xcore.track) from=20n to=95n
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

* miss frame, shot at 129 ns and stop at 2129 ns, with the slow stop path
meas tran t_stop when v(stop)=vh rise=1 from=2000n
meas tran t_stop_fe when v(stop_fe)=vh rise=1 from=2000n
meas tran t_det_fall when v(det_en)=vh fall=1 from=2000n
meas tran track_stop max v(xcore.track) from=2120n to=2150n
meas tran out_top find v(out) at=2131n
meas tran out_kept find v(out) at=2200n
let stop_path_ns = (t_stop_fe - t_stop) * 1e9
let stop_to_det_ns = (t_det_fall - t_stop) * 1e9
let miss_kept_mv = (out_kept - out_top) * 1e3
echo "stop_path_ns = $&stop_path_ns"
echo "stop_to_det_ns = $&stop_to_det_ns"
echo "miss_kept_mv = $&miss_kept_mv"
if track_stop > vh
  let errors = errors + 1
  echo "check failed: track pulses at a slow stop"
end
if abs(miss_kept_mv) > 1
  let errors = errors + 1
  echo "check failed: the miss frame does not keep its top with a slow stop"
end

* reset 1 us after the second shot at 2599 ns
meas tran det_after_reset max v(det_en) from=3605n to=3720n
meas tran track_reset max v(xcore.track) from=3590n to=3720n
meas tran log_end_reset min v(log_end) from=3590n to=3720n
meas tran out_reset find v(out) at=3606n
meas tran out_after find v(out) at=3720n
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
