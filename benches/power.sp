whole converter's supply power over a compressive frame with one detection, the sequencer as routed

* The frame bench's first two frames, a miss and then a detection 3 ns after
* the shot, with tac_seq as the OpenROAD flow routes it: its cells with every
* buffer and delay cell that placement and repair add, each extracted from the
* kit's layout, and each routed net's wiring (build/tac_seq_routed.spice, in
* build/tac_top_routed.spice).

* supplies, the bench drivers on their own rail
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vdrv vdrv 0 {vdd}
ibias vdda ibias 1u

* clock in bursts around each frame's log window
* The bench stops its clock between the bursts to keep the run short. The
* free-running clock's cost with every gate shut is measured in a window
* after the first burst and added over the rest of the frame.
vclk1 clk_a 0 pulse(0 {vdd} 14.975n 50p 50p 0.95n 2n 70)
vclk2 clk_src clk_a pulse(0 {vdd} 2484.975n 50p 50p 0.95n 2n 55)

* frame controls, shots at 49 and 2519 ns
vstart start_src 0 pwl(0 0 19.275n 0 19.325n {vdd} 21.275n {vdd} 21.325n 0
+ 2489.275n 0 2489.325n {vdd} 2491.275n {vdd} 2491.325n 0)
vstop stop_src 0 pwl(0 0 2048.975n 0 2049.025n {vdd} 2052.975n {vdd} 2053.025n 0
+ 4518.975n 0 4519.025n {vdd} 4522.975n {vdd} 4523.025n 0)
vrst rst_src 0 pwl(0 0 4n 0 4.05n {vdd})
vsample sample_src 0 pulse(0 {vdd} 2058.975n 50p 50p 189.95n 2470n 2)

xbclk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
xbstart start_src 0 0 vdrv vdrv start sky130_fd_sc_hd__buf_2
xbstop stop_src 0 0 vdrv vdrv stop sky130_fd_sc_hd__buf_2
xbrst rst_src 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
xbsample sample_src 0 0 vdrv vdrv sample sky130_fd_sc_hd__buf_2
* compressive mode
xbmode0 0 0 0 vdrv vdrv mode0 sky130_fd_sc_hd__buf_2
xbmode1 0 0 0 vdrv vdrv mode1 sky130_fd_sc_hd__buf_2
xbcal0 0 0 0 vdrv vdrv cal0 sky130_fd_sc_hd__buf_2
xbcal1 0 0 0 vdrv vdrv cal1 sky130_fd_sc_hd__buf_2
xbcal2 0 0 0 vdrv vdrv cal2 sky130_fd_sc_hd__buf_2
xbcal3 0 0 0 vdrv vdrv cal3 sky130_fd_sc_hd__buf_2
xbcal4 0 0 0 vdrv vdrv cal4 sky130_fd_sc_hd__buf_2

* the photon 3 ns after the second shot
vphoton photon 0 pwl(0 0 2522n 0 2522.05n 1 2522.5n 1 2522.55n 0)
xspad spad_an photon spad_model

xtop vdda vddd 0 ibias clk rst_n start stop spad_an out hit mode0 mode1 cal0 cal1 cal2 cal3 cal4 tac_top_routed
xadc out sample vdda 0 adc_input

.include $ROOT/build/tac_top_routed.spice
.include $ROOT/build/tac_seq_routed.spice

.option klu
.save v(clk) v(vdda) v(out) v(spad_an) v(stop) v(start) v(hit)
+ v(xtop.det_en) v(xtop.log_end) v(xtop.arm) i(vdda) i(vddd) i(ibias)
* as in the frame bench, the step is held to 0.5 ns between the bursts
.tran 2n 4530n 0 0.5n

.control
run

meas tran vsup find v(vdda) at=10n
let vh = vsup / 2
let errors = 0

* the detection frame works with the routed sequencer
meas tran t_shot2 when v(clk)=vh rise=15 from=2490n
meas tran t_photon2 when v(spad_an)=0.5 rise=1 from=2490n
meas tran t_det_fall2 when v(xtop.det_en)=vh fall=1 from=2490n
meas tran t_log_end_rise2 when v(xtop.log_end)=vh rise=1 from=2530n
meas tran hit_at_stop max v(hit) from=2600n to=4515n
let photon_to_det_ns = (t_det_fall2 - t_photon2) * 1e9
let log_end_ns = (t_log_end_rise2 - t_shot2) * 1e9
echo "photon_to_det_ns = $&photon_to_det_ns"
echo "log_end_ns = $&log_end_ns"
if photon_to_det_ns > 1
  let errors = errors + 1
  echo "check failed: det_en falls late after the photon"
end
if abs(log_end_ns - 64) > 2
  let errors = errors + 1
  echo "check failed: log_end is off time"
end
if hit_at_stop < vh
  let errors = errors + 1
  echo "check failed: hit not set by the detection"
end

* power over the detection frame
* The figure is the supply energy from start to stop divided by that time,
* with ibias's own, which flows from vdda. The free clock's cost with every
* gate shut is added wherever the bench stops its clock, which is all but the
* burst. The clk pin's own charge is paid by the clock's driver on vdrv.
meas tran t_start2 when v(start)=vh rise=1 from=2480n
meas tran t_stop2 when v(stop)=vh rise=1 from=4400n
meas tran q_vdda integ i(vdda) from=t_start2 to=t_stop2
meas tran q_vddd integ i(vddd) from=t_start2 to=t_stop2
meas tran q_clocked integ i(vddd) from=130n to=150n
meas tran q_quiet integ i(vddd) from=250n to=270n
let burst_end = 2594.975n
let frame_time = t_stop2 - t_start2
let clock_idle_uw = -(q_clocked - q_quiet) / 20n * vsup * 1e6
let power_vdda_uw = -q_vdda / frame_time * vsup * 1e6
let power_vddd_uw = -q_vddd / frame_time * vsup * 1e6 + clock_idle_uw * (t_stop2 - burst_end) / frame_time
let power_uw = power_vdda_uw + power_vddd_uw
let frame_ns = frame_time * 1e9
echo "frame_ns = $&frame_ns"
echo "clock_idle_uw = $&clock_idle_uw"
echo "power_vdda_uw = $&power_vdda_uw"
echo "power_vddd_uw = $&power_vddd_uw"
echo "power_uw = $&power_uw"
echo "errors = $&errors"
.endc
.end
