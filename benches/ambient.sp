whole converter with the SPAD still recovering from an ambient photon at the shot, and calibration at stage 0

* supplies, the bench drivers on their own rail
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vdrv vdrv 0 {vdd}
ibias vdda ibias 1u

* clock in one burst around each frame's log window, frames 300 ns apart
vclk1 clk_a 0 pulse(0 {vdd} 14.975n 50p 50p 0.95n 2n 55)
vclk2 clk_b clk_a pulse(0 {vdd} 314.975n 50p 50p 0.95n 2n 55)
vclk3 clk_c clk_b pulse(0 {vdd} 614.975n 50p 50p 0.95n 2n 55)
vclk4 clk_d clk_c pulse(0 {vdd} 914.975n 50p 50p 0.95n 2n 55)
vclk5 clk_src clk_d pulse(0 {vdd} 1214.975n 50p 50p 0.95n 2n 55)

* four compressive frames with shots at 49, 349, 649 and 949 ns, each stopped 200 ns after its shot,
* then a calibration frame at stage 0 with its shot at 1249 ns, whose stop the sequencer makes on the
* shot edge
vstart start_src 0 pwl(0 0 19.275n 0 19.325n {vdd} 21.275n {vdd} 21.325n 0
+ 319.275n 0 319.325n {vdd} 321.275n {vdd} 321.325n 0 619.275n 0 619.325n {vdd} 621.275n {vdd} 621.325n 0
+ 919.275n 0 919.325n {vdd} 921.275n {vdd} 921.325n 0 1219.275n 0 1219.325n {vdd} 1221.275n {vdd} 1221.325n 0)
vstop stop_src 0 pwl(0 0 248.975n 0 249.025n {vdd} 252.975n {vdd} 253.025n 0
+ 548.975n 0 549.025n {vdd} 552.975n {vdd} 553.025n 0 848.975n 0 849.025n {vdd} 852.975n {vdd} 853.025n 0
+ 1148.975n 0 1149.025n {vdd} 1152.975n {vdd} 1153.025n 0)
vmode1 mode1_src 0 pwl(0 0 1180n 0 1180.05n {vdd})
vrst rst_src 0 pwl(0 0 4n 0 4.05n {vdd})
vsample sample_src 0 pulse(0 {vdd} 258.975n 50p 50p 29.95n 300n 4)

xbclk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4
xbstart start_src 0 0 vdrv vdrv start sky130_fd_sc_hd__buf_4
xbstop stop_src 0 0 vdrv vdrv stop sky130_fd_sc_hd__buf_4
xbrst rst_src 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
xbsample sample_src 0 0 vdrv vdrv sample sky130_fd_sc_hd__buf_2
xbmode0 0 0 0 vdrv vdrv mode0 sky130_fd_sc_hd__buf_2
xbmode1 mode1_src 0 0 vdrv vdrv mode1 sky130_fd_sc_hd__buf_2
xbcal0 0 0 0 vdrv vdrv cal0 sky130_fd_sc_hd__buf_2
xbcal1 0 0 0 vdrv vdrv cal1 sky130_fd_sc_hd__buf_2
xbcal2 0 0 0 vdrv vdrv cal2 sky130_fd_sc_hd__buf_2
xbcal3 0 0 0 vdrv vdrv cal3 sky130_fd_sc_hd__buf_2
xbcal4 0 0 0 vdrv vdrv cal4 sky130_fd_sc_hd__buf_2

* a return 20 ns after each of the first two shots, which set hit, then in the third and fourth
* frames an ambient photon 1.5 ns before the shot, the third with the same return and the fourth
* with none, and in the calibration frame a photon 20 ns after the shot, which it ignores
* The first frame after the operating point kicks the linear bias line, so the second frame is the
* reference for the third.
vphoton photon 0 pwl(0 0 69n 0 69.05n 1 70n 1 70.05n 0 369n 0 369.05n 1 370n 1 370.05n 0
+ 647.5n 0 647.55n 1 648.5n 1 648.55n 0 669n 0 669.05n 1 670n 1 670.05n 0
+ 947.5n 0 947.55n 1 948.5n 1 948.55n 0 1269n 0 1269.05n 1 1270n 1 1270.05n 0)
xspad spad_an photon spad_model
* vex as a node, so the control block can read it
vvex vex_ref 0 {vex}

xtop vdda vddd 0 ibias clk rst_n start stop spad_an out hit mode0 mode1 cal0 cal1 cal2 cal3 cal4 tac_top
xadc out sample vdda 0 adc_input

.include $ROOT/spice/tac_top.spice

.option klu
.save v(clk) v(vdda) v(out) v(spad_an) v(stop) v(hit) v(xtop.det_en) v(xtop.arm) v(xtop.fe_stop)
+ v(ibias) v(xtop.plin) v(vex_ref)
.tran 2n 1320n 0 0.5n

.control
run

meas tran vsup find v(vdda) at=10n
meas tran vx find v(vex_ref) at=10n
let vh = vsup / 2
let half_vex = vx / 2
let errors = 0

* frames 1 and 2, a return 20 ns after the shot
meas tran t_shot2 when v(clk)=vh rise=15 from=320n
meas tran t_photon2 when v(spad_an)=0.5 rise=1 from=360n
meas tran held1 find v(out) at=90n
meas tran held2 find v(out) at=390n
let return_ns = (t_photon2 - t_shot2) * 1e9
let first_frame_mv = (held1 - held2) * 1e3
echo "return_ns = $&return_ns"
echo "first_frame_mv = $&first_frame_mv"

* frame 3, the SPAD fires before the shot and recovers in time for the same return
meas tran t_ambient3 when v(spad_an)=0.5 rise=1 from=640n
meas tran t_arm3 when v(xtop.arm)=vh rise=1 from=640n
let t_open3 = t_arm3 + 1n
meas tran det_open3 find v(xtop.det_en) at=t_open3
meas tran held3 find v(out) at=690n
meas tran t_an_up3 when v(spad_an)=half_vex rise=1 from=640n
meas tran t_an_down3 when v(spad_an)=half_vex fall=1 from=640n
let holdoff_ns = (t_an_down3 - t_an_up3) * 1e9
let ambient_lead_ns = (t_arm3 - t_ambient3) * 1e9
let busy_held_mv = (held3 - held2) * 1e3
echo "holdoff_ns = $&holdoff_ns"
echo "ambient_lead_ns = $&ambient_lead_ns"
echo "busy_held_mv = $&busy_held_mv"
if det_open3 < 0.8 * vsup
  let errors = errors + 1
  echo "check failed: det_en is not high 1 ns after arm with the SPAD busy"
end
* The avalanche and recharge just before the shot may move the return a little, but by less than the
* smallest step between successive detections at the corners (1.36 mV at ss_cold).
if abs(busy_held_mv) > 1.36
  let errors = errors + 1
  echo "check failed: the return after an ambient photon holds another level"
end

* frame 4, the SPAD fires before the shot and no return follows
meas tran det_min4 min v(xtop.det_en) from=952n to=1148.5n
if det_min4 < 0.8 * vsup
  let errors = errors + 1
  echo "check failed: det_en is not high through the frame with no return"
end

* hit is set by the first three frames, held through the fourth and low after it
meas tran hit_min13 min v(hit) from=75n to=1148.5n
meas tran hit_max4 max v(hit) from=1156n to=1248n
if hit_min13 < 0.8 * vsup
  let errors = errors + 1
  echo "check failed: hit is not held high from the first return to the end of the fourth frame"
end
if hit_max4 > 0.2 * vsup
  let errors = errors + 1
  echo "check failed: hit is high after the frame with no return"
end

* frame 5, calibration at stage 0
* The sequencer's stop comes with arm, so det_en opens briefly or not at all, and the held output is
* the floor level. hit must still be set, because a calibration stop ended the frame.
meas tran t_arm5 when v(xtop.arm)=vh rise=1 from=1240n
meas tran t_fe_stop5 when v(xtop.fe_stop)=vh rise=1 from=1240n
meas tran det_max5 max v(xtop.det_en) from=1245n to=1260n
meas tran hit_min5 min v(hit) from=1255n to=1320n
meas tran held5 find v(out) at=1300n
let cal0_stop_lag_ns = (t_fe_stop5 - t_arm5) * 1e9
let cal0_det_max_v = det_max5
let cal0_held_mv = held5 * 1e3
echo "cal0_stop_lag_ns = $&cal0_stop_lag_ns"
echo "cal0_det_max_v = $&cal0_det_max_v"
echo "cal0_held_mv = $&cal0_held_mv"
if hit_min5 < 0.8 * vsup
  let errors = errors + 1
  echo "check failed: hit is not set by the calibration frame at stage 0"
end

echo "errors = $&errors"
rusage totalcputime
.endc
.end
