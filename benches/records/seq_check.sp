tac_seq sequencer timing and power on kit cells

* supplies, the drivers on their own rail so that vdd carries the sequencer alone
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vss vss 0 0

* stimuli
* clk rises at odd ns, start rises 0.3 ns after the edge at 19 ns and repeats
* after one frame period, stop comes 2 us after the shot of the first frame,
* rst_n releases at 4 ns and is pulsed in the log window of the second frame
vclk clk_src 0 pulse(0 {vdd} 0.975n 50p 50p 0.95n 2n)
vstart start_src 0 pulse(0 {vdd} 19.275n 50p 50p 1.95n 2470n)
vstop stop_src 0 pulse(0 {vdd} 2048.975n 50p 50p 3.95n 1u)
vrst rst_src 0 pwl(0 0 4n 0 4.05n {vdd} 2549.3n {vdd} 2549.35n 0 2554.3n 0 2554.35n {vdd})

xbclk clk_src vss vss vdrv vdrv clk sky130_fd_sc_hd__buf_2
xbstart start_src vss vss vdrv vdrv start sky130_fd_sc_hd__buf_2
xbstop stop_src vss vss vdrv vdrv stop sky130_fd_sc_hd__buf_2
xbrst rst_src vss vss vdrv vdrv rst_n sky130_fd_sc_hd__buf_2

xdut vdd vss clk rst_n start stop ramp_en log_end pretrack arm
+ step0 step1 step2 step3 step4 step5 step6 step7 step8 step9 step10 step11 step12 step13 step14 step15
+ step16 step17 step18 step19 step20 step21 step22 step23 step24 step25 step26 step27 step28 step29 step30 step31
+ fe_stop fe_cal 0 0 0 0 0 0 0
+ tac_seq

* loads: switch gates and line estimates
cl_ramp_en ramp_en vss 10f
cl_log_end log_end vss 10f
cl_pretrack pretrack vss 10f
cl_arm arm vss 10f
cl_step0 step0 vss 10f
cl_step1 step1 vss 10f
cl_step2 step2 vss 10f
cl_step3 step3 vss 10f
cl_step4 step4 vss 10f
cl_step5 step5 vss 10f
cl_step6 step6 vss 10f
cl_step7 step7 vss 10f
cl_step8 step8 vss 10f
cl_step9 step9 vss 10f
cl_step10 step10 vss 10f
cl_step11 step11 vss 10f
cl_step12 step12 vss 10f
cl_step13 step13 vss 10f
cl_step14 step14 vss 10f
cl_step15 step15 vss 10f
cl_step16 step16 vss 10f
cl_step17 step17 vss 10f
cl_step18 step18 vss 10f
cl_step19 step19 vss 10f
cl_step20 step20 vss 10f
cl_step21 step21 vss 10f
cl_step22 step22 vss 10f
cl_step23 step23 vss 10f
cl_step24 step24 vss 10f
cl_step25 step25 vss 10f
cl_step26 step26 vss 10f
cl_step27 step27 vss 10f
cl_step28 step28 vss 10f
cl_step29 step29 vss 10f
cl_step30 step30 vss 10f
cl_step31 step31 vss 10f

.save v(clk) v(start) v(rst_n) v(ramp_en) v(log_end) v(pretrack) v(arm) v(step0) v(step31)
+ v(xdut.gclk) v(xdut.step_clk) v(vdd) i(vdd)

.option klu

.control
tran 0.1n 2620n
meas tran vsup find v(vdd) at=1n
let vh = vsup / 2

* first frame, times from its shot (15th clk edge after start)
meas tran t_start when v(start) = vh rise = 1
meas tran t_shot when v(clk) = vh rise = 15 td = t_start
meas tran t_pretrack_rise when v(pretrack) = vh rise = 1 td = t_start
meas tran t_arm_rise when v(arm) = vh rise = 1 td = t_start
meas tran t_arm_fall when v(arm) = vh fall = 1 td = t_start
meas tran t_log_end_fall when v(log_end) = vh fall = 1 td = t_start
meas tran t_log_end_rise when v(log_end) = vh rise = 1 td = t_start
meas tran t_ramp_en_rise when v(ramp_en) = vh rise = 1 td = t_start
meas tran t_ramp_en_fall when v(ramp_en) = vh fall = 1 td = t_start
meas tran t_pretrack_fall when v(pretrack) = vh fall = 1 td = t_start
meas tran t_step0_rise when v(step0) = vh rise = 1 td = t_start
meas tran t_step0_fall when v(step0) = vh fall = 1 td = t_start
meas tran t_step31_rise when v(step31) = vh rise = 1 td = t_start
meas tran t_step31_fall when v(step31) = vh fall = 1 td = t_start

let shot = t_shot
let pretrack_rise_ns = (t_pretrack_rise - t_start) * 1e9
let arm_rise_ns = (t_arm_rise - shot) * 1e9
let arm_fall_ns = (t_arm_fall - shot) * 1e9
let log_end_fall_ns = (t_log_end_fall - shot) * 1e9
let log_end_rise_ns = (t_log_end_rise - shot) * 1e9
let ramp_en_rise_ns = (t_ramp_en_rise - shot) * 1e9
let ramp_en_fall_ns = (t_ramp_en_fall - shot) * 1e9
let pretrack_fall_ns = (t_pretrack_fall - shot) * 1e9
let step0_rise_ns = (t_step0_rise - shot) * 1e9
let step0_fall_ns = (t_step0_fall - shot) * 1e9
let step31_rise_ns = (t_step31_rise - shot) * 1e9
let step31_fall_ns = (t_step31_fall - shot) * 1e9
let shot_ns = shot * 1e9
echo "shot_ns = $&shot_ns"
echo "pretrack_rise_after_start_ns = $&pretrack_rise_ns"
echo "arm_rise_ns = $&arm_rise_ns"
echo "arm_fall_ns = $&arm_fall_ns"
echo "log_end_fall_ns = $&log_end_fall_ns"
echo "log_end_rise_ns = $&log_end_rise_ns"
echo "ramp_en_rise_ns = $&ramp_en_rise_ns"
echo "ramp_en_fall_ns = $&ramp_en_fall_ns"
echo "pretrack_fall_ns = $&pretrack_fall_ns"
echo "step0_rise_ns = $&step0_rise_ns"
echo "step0_fall_ns = $&step0_fall_ns"
echo "step31_rise_ns = $&step31_rise_ns"
echo "step31_fall_ns = $&step31_fall_ns"

* idle after the first frame: gates shut, log_end held through stop
let t_idle = shot + 80n
let t_idle_end = t_start + 2460n
meas tran gclk_idle_max max v(xdut.gclk) from = t_idle to = t_idle_end
meas tran step_clk_idle_max max v(xdut.step_clk) from = t_idle to = t_idle_end
meas tran log_end_idle_min min v(log_end) from = t_idle to = t_idle_end
meas tran step0_idle_max max v(step0) from = t_idle to = t_idle_end
echo "gclk_idle_max_v = $&gclk_idle_max"
echo "step_clk_idle_max_v = $&step_clk_idle_max"
echo "log_end_idle_min_v = $&log_end_idle_min"
echo "step0_idle_max_v = $&step0_idle_max"

* power over one frame period from start
let t_frame_end = t_start + 2470n
meas tran i_avg avg i(vdd) from = t_start to = t_frame_end
let power_uw = -i_avg * vsup * 1e6
echo "power_uw = $&power_uw"

* second frame, then rst_n in its log window
meas tran t_start2 when v(start) = vh rise = 2
meas tran t_shot2 when v(clk) = vh rise = 15 td = t_start2
meas tran t2_log_end_fall when v(log_end) = vh fall = 1 td = t_start2
meas tran t2_step0_rise when v(step0) = vh rise = 1 td = t_start2
meas tran t2_arm_rise when v(arm) = vh rise = 1 td = t_start2
meas tran t2_rst when v(rst_n) = vh fall = 1 td = t_start2
let frame2_arm_rise_ns = (t2_arm_rise - t_shot2) * 1e9
let frame2_log_end_fall_ns = (t2_log_end_fall - t_shot2) * 1e9
let frame2_step0_rise_ns = (t2_step0_rise - t_shot2) * 1e9
echo "frame2_arm_rise_ns = $&frame2_arm_rise_ns"
echo "frame2_log_end_fall_ns = $&frame2_log_end_fall_ns"
echo "frame2_step0_rise_ns = $&frame2_step0_rise_ns"
let t_after_rst = t2_rst + 1n
meas tran rst_log_end_min min v(log_end) from = t_after_rst to = 2615n
meas tran rst_ramp_en_max max v(ramp_en) from = t_after_rst to = 2615n
meas tran rst_step0_max max v(step0) from = t_after_rst to = 2615n
meas tran rst_gclk_max max v(xdut.gclk) from = 2560n to = 2615n
echo "rst_log_end_min_v = $&rst_log_end_min"
echo "rst_ramp_en_max_v = $&rst_ramp_en_max"
echo "rst_step0_max_v = $&rst_step0_max"
echo "rst_gclk_max_v = $&rst_gclk_max"
rusage totalcputime
.endc
.end
