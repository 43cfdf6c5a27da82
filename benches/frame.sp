whole converter over compressive, calibration and short-range frames

* supplies, the bench drivers on their own rail
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vdrv vdrv 0 {vdd}
ibias vdda ibias 1u

* clock in bursts around each frame's log window
* The bench stops its clock between the bursts to keep the run short. The
* free-running clock's cost on the first clock gate is measured in a window
* after the first burst and added over the rest of the frame.
vclk1 clk_a 0 pulse(0 {vdd} 14.975n 50p 50p 0.95n 2n 70)
vclk2 clk_b clk_a pulse(0 {vdd} 2484.975n 50p 50p 0.95n 2n 55)
vclk3 clk_c clk_b pulse(0 {vdd} 4954.975n 50p 50p 0.95n 2n 52)
vclk4 clk_d clk_c pulse(0 {vdd} 5254.975n 50p 50p 0.95n 2n 51)
vclk5 clk_e clk_d pulse(0 {vdd} 5554.975n 50p 50p 0.95n 2n 51)
vclk6 clk_f clk_e pulse(0 {vdd} 6184.975n 50p 50p 0.95n 2n 51)
vclk7 clk_g clk_f pulse(0 {vdd} 6484.975n 50p 50p 0.95n 2n 51)
vclk8 clk_src clk_g pulse(0 {vdd} 6784.975n 50p 50p 0.95n 2n 31)

* frame controls, shots at 49, 2519 and 4989 ns
vstart start_src 0 pwl(0 0 19.275n 0 19.325n {vdd} 21.275n {vdd} 21.325n 0
+ 2489.275n 0 2489.325n {vdd} 2491.275n {vdd} 2491.325n 0 4959.275n 0 4959.325n {vdd} 4961.275n {vdd} 4961.325n 0
+ 5259.275n 0 5259.325n {vdd} 5261.275n {vdd} 5261.325n 0 5559.275n 0 5559.325n {vdd} 5561.275n {vdd} 5561.325n 0
+ 6189.275n 0 6189.325n {vdd} 6191.275n {vdd} 6191.325n 0 6489.275n 0 6489.325n {vdd} 6491.275n {vdd} 6491.325n 0
+ 6789.275n 0 6789.325n {vdd} 6791.275n {vdd} 6791.325n 0)
vstop stop_src 0 pwl(0 0 2048.975n 0 2049.025n {vdd} 2052.975n {vdd} 2053.025n 0
+ 4518.975n 0 4519.025n {vdd} 4522.975n {vdd} 4523.025n 0 5888.975n 0 5889.025n {vdd} 5892.975n {vdd} 5893.025n 0)
* modes, changed between frames only: compressive, calibration at stage 5 from 5160 ns,
* calibration by stop from 5460 ns and short range from 5960 ns
* Each start comes 300 ns after the last start or after stop, as in short-range operation.
vmode0 mode0_src 0 pwl(0 0 5460n 0 5460.05n {vdd})
vmode1 mode1_src 0 pwl(0 0 5160n 0 5160.05n {vdd} 5960n {vdd} 5960.05n 0)
vcal0 cal0_src 0 pwl(0 0 5160n 0 5160.05n {vdd})
vcal2 cal2_src 0 pwl(0 0 5160n 0 5160.05n {vdd})
vrst rst_src 0 pwl(0 0 4n 0 4.05n {vdd})
vsample sample_src 0 pulse(0 {vdd} 2058.975n 50p 50p 189.95n 2470n 2)

xbclk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
xbstart start_src 0 0 vdrv vdrv start sky130_fd_sc_hd__buf_2
xbstop stop_src 0 0 vdrv vdrv stop sky130_fd_sc_hd__buf_2
xbrst rst_src 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
xbsample sample_src 0 0 vdrv vdrv sample sky130_fd_sc_hd__buf_2
xbmode0 mode0_src 0 0 vdrv vdrv mode0 sky130_fd_sc_hd__buf_2
xbmode1 mode1_src 0 0 vdrv vdrv mode1 sky130_fd_sc_hd__buf_2
xbcal0 cal0_src 0 0 vdrv vdrv cal0 sky130_fd_sc_hd__buf_2
xbcal1 0 0 0 vdrv vdrv cal1 sky130_fd_sc_hd__buf_2
xbcal2 cal2_src 0 0 vdrv vdrv cal2 sky130_fd_sc_hd__buf_2
xbcal3 0 0 0 vdrv vdrv cal3 sky130_fd_sc_hd__buf_2
xbcal4 0 0 0 vdrv vdrv cal4 sky130_fd_sc_hd__buf_2

* photons 3 ns after the second and third shots, in the second step, photons that the calibration
* frames must ignore, and the same detection in the second and third short-range frames
vphoton photon 0 pwl(0 0 2522n 0 2522.05n 1 2522.5n 1 2522.55n 0 4992n 0 4992.05n 1 4992.5n 1 4992.55n 0
+ 5290n 0 5290.05n 1 5290.5n 1 5290.55n 0 5295n 0 5295.05n 1 5295.5n 1 5295.55n 0
+ 5599n 0 5599.05n 1 5599.5n 1 5599.55n 0 5689n 0 5689.05n 1 5689.5n 1 5689.55n 0
+ 6522n 0 6522.05n 1 6522.5n 1 6522.55n 0 6822n 0 6822.05n 1 6822.5n 1 6822.55n 0)
xspad spad_an photon spad_model

xtop vdda vddd 0 ibias clk rst_n start stop spad_an out hit mode0 mode1 cal0 cal1 cal2 cal3 cal4 tac_top
xadc out sample vdda 0 adc_input

.include $ROOT/spice/tac_top.spice

.option klu
.save v(clk) v(vdda) v(out) v(photon) v(spad_an) v(stop) v(start)
+ v(xtop.det_en) v(xtop.log_end) v(xtop.arm) v(xtop.pretrack) v(xtop.ramp_en)
+ v(xtop.step0) v(xtop.step5) v(xtop.step31) v(xtop.track) v(xtop.fe_stop) v(hit) i(vdda) i(vddd)
* A 2 ns step between the clock bursts fails to converge and is cut back, at
* about forty Newton iterations for each point kept, so the step is held to 0.5 ns.
.tran 2n 6845n 0 0.5n

.control
run

meas tran vsup find v(vdda) at=10n
let vh = vsup / 2
let errors = 0

* frame 1, miss
meas tran t_shot1 when v(clk)=vh rise=15 from=20n
meas tran t_arm1 when v(xtop.arm)=vh rise=1 from=20n
meas tran t_det_rise1 when v(xtop.det_en)=vh rise=1 from=20n
meas tran t_pretrack_fall1 when v(xtop.pretrack)=vh fall=1 from=20n
meas tran t_step0_rise1 when v(xtop.step0)=vh rise=1 from=20n
meas tran t_log_end_rise1 when v(xtop.log_end)=vh rise=1 from=60n
meas tran t_ramp_en_fall1 when v(xtop.ramp_en)=vh fall=1 from=60n
meas tran t_stop1 when v(stop)=vh rise=1 from=1000n
meas tran t_det_fall1 when v(xtop.det_en)=vh fall=1 from=1000n
meas tran v_step0_after1 find v(xtop.step0) at=130n
meas tran v_step31_after1 find v(xtop.step31) at=130n
meas tran track_at_stop1 max v(xtop.track) from=2040n to=2060n
* stop steers the linear current off the hold node exactly as a photon does,
* so the held top carries the same steering step as a linear detection. The
* step is printed, and the check is that the top then stays put.
meas tran out_top1 find v(out) at=2049n
meas tran out_kept1 find v(out) at=2058n
meas tran out_late1 find v(out) at=2485n

let arm_to_det_ns = (t_det_rise1 - t_arm1) * 1e9
let stop_to_det_ns = (t_det_fall1 - t_stop1) * 1e9
let log_end_ns = (t_log_end_rise1 - t_shot1) * 1e9
let ramp_off_ns = (t_ramp_en_fall1 - t_log_end_rise1) * 1e9
let pretrack_fall_ns = (t_pretrack_fall1 - t_shot1) * 1e9
let clk_to_step0_ns = (t_step0_rise1 - t_shot1) * 1e9
let stop_step_mv = (out_kept1 - out_top1) * 1e3
let miss_kept_mv = (out_late1 - out_kept1) * 1e3
let miss_top_mv = out_kept1 * 1e3
echo "arm_to_det_ns = $&arm_to_det_ns"
echo "stop_to_det_ns = $&stop_to_det_ns"
echo "log_end_ns = $&log_end_ns"
echo "ramp_off_ns = $&ramp_off_ns"
echo "pretrack_fall_ns = $&pretrack_fall_ns"
echo "clk_to_step0_ns = $&clk_to_step0_ns"
echo "miss_top_mv = $&miss_top_mv"
echo "stop_step_mv = $&stop_step_mv"
echo "miss_kept_mv = $&miss_kept_mv"

if arm_to_det_ns > 1
  let errors = errors + 1
  echo "check failed: det_en rises late after arm in the miss frame"
end
if stop_to_det_ns > 1
  let errors = errors + 1
  echo "check failed: det_en falls late after stop"
end
if abs(log_end_ns - 64) > 2
  let errors = errors + 1
  echo "check failed: log_end is off time"
end
if pretrack_fall_ns > 2
  let errors = errors + 1
  echo "check failed: pretrack outlasts the shot period"
end
if v_step0_after1 > vh
  let errors = errors + 1
  echo "check failed: stage 1 still set after log_end"
end
if v_step31_after1 > vh
  let errors = errors + 1
  echo "check failed: stage 32 still set after log_end"
end
if track_at_stop1 > vh
  let errors = errors + 1
  echo "check failed: track pulses at stop"
end
if abs(miss_kept_mv) > 1
  let errors = errors + 1
  echo "check failed: the miss frame does not keep its held top"
end

* frame 2, detection after the miss frame
meas tran t_arm2 when v(xtop.arm)=vh rise=1 from=2490n
meas tran t_det_rise2 when v(xtop.det_en)=vh rise=1 from=2490n
meas tran t_photon2 when v(spad_an)=0.5 rise=1 from=2490n
meas tran t_det_fall2 when v(xtop.det_en)=vh fall=1 from=2490n
meas tran t_log_end_rise2 when v(xtop.log_end)=vh rise=1 from=2530n
meas tran t_shot2 when v(clk)=vh rise=15 from=2490n
meas tran held2 find v(out) at=2540n
meas tran held2_late find v(out) at=4510n

let arm_to_det2_ns = (t_det_rise2 - t_arm2) * 1e9
let photon_to_det_ns = (t_det_fall2 - t_photon2) * 1e9
let log_end2_ns = (t_log_end_rise2 - t_shot2) * 1e9
let held_mv = held2 * 1e3
let hold_change_mv = (held2_late - held2) * 1e3
echo "photon_to_det_ns = $&photon_to_det_ns"
echo "held_mv = $&held_mv"
echo "hold_change_mv = $&hold_change_mv"

if arm_to_det2_ns > 1
  let errors = errors + 1
  echo "check failed: det_en rises late after arm in the detection frame"
end
if photon_to_det_ns > 1
  let errors = errors + 1
  echo "check failed: det_en falls late after the photon"
end
if abs(log_end2_ns - 64) > 2
  let errors = errors + 1
  echo "check failed: log_end is off time in the detection frame"
end
if held2 > out_top1 - 0.1
  let errors = errors + 1
  echo "check failed: the detection frame does not hold a log value"
end

* frame 3, the same detection after a detection frame
meas tran held3 find v(out) at=5010n
let history_mv = (held3 - held2) * 1e3
echo "history_mv = $&history_mv"
if abs(history_mv) > 0.5
  let errors = errors + 1
  echo "check failed: the held value depends on the previous frame"
end

* power over the detection frame
* The figure is the supply energy from start to stop divided by that time. The free clock's cost on
* the first clock gate is added wherever the bench stops its clock, which is all but the burst.
meas tran t_start2 when v(start)=vh rise=1 from=2480n
meas tran t_stop2 when v(stop)=vh rise=1 from=4400n
meas tran q_vdda integ i(vdda) from=t_start2 to=t_stop2
meas tran q_vddd integ i(vddd) from=t_start2 to=t_stop2
meas tran q_vdda_period integ i(vdda) from=2489n to=4959n
meas tran q_vddd_period integ i(vddd) from=2489n to=4959n
meas tran q_clocked integ i(vddd) from=130n to=150n
meas tran q_quiet integ i(vddd) from=250n to=270n
let burst_end = 2594.975n
let frame_time = t_stop2 - t_start2
let clock_idle_uw = -(q_clocked - q_quiet) / 20n * vsup * 1e6
let power_vdda_uw = -q_vdda / frame_time * vsup * 1e6
let power_vddd_uw = -q_vddd / frame_time * vsup * 1e6 + clock_idle_uw * (t_stop2 - burst_end) / frame_time
let power_uw = power_vdda_uw + power_vddd_uw
let frame_ns = frame_time * 1e9
* the same over the whole 2470 ns period, start to start, less the 108 ns of the burst
let power_period_uw = -(q_vdda_period + q_vddd_period) / 2470n * vsup * 1e6 + clock_idle_uw * 2362 / 2470
echo "frame_ns = $&frame_ns"
echo "clock_idle_uw = $&clock_idle_uw"
echo "power_vdda_uw = $&power_vdda_uw"
echo "power_vddd_uw = $&power_vddd_uw"
echo "power_uw = $&power_uw"
echo "power_period_uw = $&power_period_uw"

* frame 4, calibration at stage 5
* Both photons come before stage 5's edge, and the front end must ignore them. det_en falls on that
* edge, and cal_lag_ns is the delay from the stage line to det_en, the calibration point's offset.
meas tran t_arm4 when v(xtop.arm)=vh rise=1 from=5255n
meas tran t_det_rise4 when v(xtop.det_en)=vh rise=1 from=5255n
meas tran t_step5_rise4 when v(xtop.step5)=vh rise=1 from=5255n
meas tran t_det_fall4 when v(xtop.det_en)=vh fall=1 from=5255n
let ignore_from4 = t_det_rise4 + 0.3n
let ignore_to4 = t_step5_rise4 - 0.1n
meas tran det_min4 min v(xtop.det_en) from=ignore_from4 to=ignore_to4
meas tran held4 find v(out) at=5330n
let cal_lag_ns = (t_det_fall4 - t_step5_rise4) * 1e9
let cal_held_mv = held4 * 1e3
echo "cal_lag_ns = $&cal_lag_ns"
echo "cal_held_mv = $&cal_held_mv"
if (t_det_rise4 - t_arm4) > 1n
  let errors = errors + 1
  echo "check failed: det_en rises late after arm in the calibration frame"
end
if det_min4 < 0.8 * vsup
  let errors = errors + 1
  echo "check failed: a photon drops det_en in the calibration frame"
end
if cal_lag_ns < 0 or cal_lag_ns > 1
  let errors = errors + 1
  echo "check failed: det_en does not fall on the calibration stage's edge"
end
if held4 < held2 + 1m or held4 > out_top1 - 0.1
  let errors = errors + 1
  echo "check failed: the calibration frame does not hold the log value of stage 5"
end

* frame 5, calibration by stop in the linear window
* The photons in the log and linear windows are ignored, and the held value must lie on the line of
* the miss frame, shifted by the steering step that stop makes, within one code.
meas tran t_log_end_rise5 when v(xtop.log_end)=vh rise=1 from=5600n
meas tran det_min5 min v(xtop.det_en) from=5593n to=5888.5n
meas tran t_stop5 when v(stop)=vh rise=1 from=5800n
meas tran t_det_fall5 when v(xtop.det_en)=vh fall=1 from=5593n
meas tran held5 find v(out) at=5905n
let t_line1 = t_log_end_rise1 + 2n
meas tran out_line1 find v(out) at=t_line1
let line_share = (t_stop5 - t_log_end_rise5 - 2n) / (t_stop1 - t_line1)
let expected5 = out_line1 + (out_top1 - out_line1) * line_share + stop_step_mv * 1e-3
let cal_stop_to_det_ns = (t_det_fall5 - t_stop5) * 1e9
let cal_line_mv = (held5 - expected5) * 1e3
echo "cal_stop_to_det_ns = $&cal_stop_to_det_ns"
echo "cal_line_mv = $&cal_line_mv"
if det_min5 < 0.8 * vsup
  let errors = errors + 1
  echo "check failed: a photon drops det_en in the calibration frame by stop"
end
if cal_stop_to_det_ns < 0 or cal_stop_to_det_ns > 1
  let errors = errors + 1
  echo "check failed: det_en falls late after stop in the calibration frame"
end
if abs(cal_line_mv) > 7.7
  let errors = errors + 1
  echo "check failed: the calibration frame by stop is off the miss frame's line"
end

* hit is set by both calibration frames and holds until the short-range miss ends
meas tran hit_min45 min v(hit) from=5305n to=6280n
if hit_min45 < 0.8 * vsup
  let errors = errors + 1
  echo "check failed: hit is not set by the calibration frames"
end

* frames 6 to 8, short range, starts 300 ns apart
* Frame 6 misses and stops at log_end, so it holds the step-32 level with the same steering step.
* Frames 7 and 8 detect exactly as frame 2 did.
meas tran t_log_end_rise6 when v(xtop.log_end)=vh rise=1 from=6230n
meas tran t_det_fall6 when v(xtop.det_en)=vh fall=1 from=6230n
meas tran held6 find v(out) at=6300n
let short_stop_ns = (t_det_fall6 - t_log_end_rise6) * 1e9
let short_top_mv = (held6 - out_line1) * 1e3 - stop_step_mv
echo "short_stop_ns = $&short_stop_ns"
echo "short_top_mv = $&short_top_mv"
if short_stop_ns < 0 or short_stop_ns > 1
  let errors = errors + 1
  echo "check failed: det_en does not fall at log_end in the short-range frame"
end
if abs(short_top_mv) > 2
  let errors = errors + 1
  echo "check failed: the short-range miss does not hold the step-32 level"
end
meas tran hit_max6 max v(hit) from=6287n to=6521n
if hit_max6 > 0.2 * vsup
  let errors = errors + 1
  echo "check failed: hit is high after the short-range miss"
end

meas tran t_photon7 when v(spad_an)=0.5 rise=1 from=6510n
meas tran t_det_fall7 when v(xtop.det_en)=vh fall=1 from=6510n
meas tran held7 find v(out) at=6540n
meas tran held8 find v(out) at=6840n
let short_photon_to_det_ns = (t_det_fall7 - t_photon7) * 1e9
let short_after_miss_mv = (held7 - held2) * 1e3
let short_history_mv = (held8 - held7) * 1e3
echo "short_after_miss_mv = $&short_after_miss_mv"
echo "short_history_mv = $&short_history_mv"
if short_photon_to_det_ns > 1
  let errors = errors + 1
  echo "check failed: det_en falls late after the photon in the short-range frame"
end
if abs(short_after_miss_mv) > 0.5
  let errors = errors + 1
  echo "check failed: the short-range detection differs from the compressive one"
end
if abs(short_history_mv) > 0.5
  let errors = errors + 1
  echo "check failed: the short-range held value depends on the previous frame"
end
meas tran hit_min78 min v(hit) from=6525n to=6845n
if hit_min78 < 0.8 * vsup
  let errors = errors + 1
  echo "check failed: hit does not hold through the next short-range frame"
end

* power of each mode at its own frame rate
* Short-range frames are measured start to start at 300 ns. The calibration frame at a stage is
* taken over its 120 ns and the quiet rest of a 2470 ns frame. The free clock's cost is added
* wherever the bench stops its clock, 198 ns of the short-range period and 25 ns of the calibration
* frame, and over the rest.
meas tran q_short_vdda integ i(vdda) from=6489.975n to=6789.975n
meas tran q_short_vddd integ i(vddd) from=6489.975n to=6789.975n
meas tran q_cal integ i(vdda) from=5259.975n to=5379.975n
meas tran q_cal_d integ i(vddd) from=5259.975n to=5379.975n
meas tran q_rest integ i(vdda) from=5400n to=5540n
meas tran q_rest_d integ i(vddd) from=5400n to=5540n
let power_short_vddd_uw = -q_short_vddd / 300n * vsup * 1e6 + clock_idle_uw * 198 / 300
let power_short_uw = -q_short_vdda / 300n * vsup * 1e6 + power_short_vddd_uw
let rest_uw = -(q_rest + q_rest_d) / 140n * vsup * 1e6 + clock_idle_uw
let power_cal_uw = (-(q_cal + q_cal_d) / 120n * vsup * 1e6 + clock_idle_uw * 25 / 120) * 120 / 2470
let power_cal_uw = power_cal_uw + rest_uw * 2350 / 2470
echo "power_short_uw = $&power_short_uw"
echo "power_short_vddd_uw = $&power_short_vddd_uw"
echo "power_cal_uw = $&power_cal_uw"

echo "errors = $&errors"
rusage totalcputime
.endc
.end
