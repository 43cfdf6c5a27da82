whole converter with the SPAD still recovering from an ambient photon at the shot

* supplies, the bench drivers on their own rail
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vdrv vdrv 0 {vdd}
ibias vdda ibias 1u

* clock in one burst around each frame's log window, frames 300 ns apart
vclk1 clk_a 0 pulse(0 {vdd} 14.975n 50p 50p 0.95n 2n 55)
vclk2 clk_b clk_a pulse(0 {vdd} 314.975n 50p 50p 0.95n 2n 55)
vclk3 clk_src clk_b pulse(0 {vdd} 614.975n 50p 50p 0.95n 2n 55)

* compressive frames with shots at 49, 349 and 649 ns, each stopped 200 ns after its shot
vstart start_src 0 pwl(0 0 19.975n 0 20.025n {vdd} 21.975n {vdd} 22.025n 0
+ 319.975n 0 320.025n {vdd} 321.975n {vdd} 322.025n 0 619.975n 0 620.025n {vdd} 621.975n {vdd} 622.025n 0)
vstop stop_src 0 pwl(0 0 248.975n 0 249.025n {vdd} 252.975n {vdd} 253.025n 0
+ 548.975n 0 549.025n {vdd} 552.975n {vdd} 553.025n 0 848.975n 0 849.025n {vdd} 852.975n {vdd} 853.025n 0)
vrst rst_src 0 pwl(0 0 4n 0 4.05n {vdd})
vsample sample_src 0 pulse(0 {vdd} 258.975n 50p 50p 29.95n 300n 3)

xbclk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4
xbstart start_src 0 0 vdrv vdrv start sky130_fd_sc_hd__buf_4
xbstop stop_src 0 0 vdrv vdrv stop sky130_fd_sc_hd__buf_4
xbrst rst_src 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
xbsample sample_src 0 0 vdrv vdrv sample sky130_fd_sc_hd__buf_2
xbmode0 0 0 0 vdrv vdrv mode0 sky130_fd_sc_hd__buf_2
xbmode1 0 0 0 vdrv vdrv mode1 sky130_fd_sc_hd__buf_2
xbcal0 0 0 0 vdrv vdrv cal0 sky130_fd_sc_hd__buf_2
xbcal1 0 0 0 vdrv vdrv cal1 sky130_fd_sc_hd__buf_2
xbcal2 0 0 0 vdrv vdrv cal2 sky130_fd_sc_hd__buf_2
xbcal3 0 0 0 vdrv vdrv cal3 sky130_fd_sc_hd__buf_2
xbcal4 0 0 0 vdrv vdrv cal4 sky130_fd_sc_hd__buf_2

* a return 20 ns after the first shot, which sets hit, then in the second and third frames an
* ambient photon 1.5 ns before the shot, the second with the same return and the third with none
vphoton photon 0 pwl(0 0 69n 0 69.05n 1 70n 1 70.05n 0
+ 347.5n 0 347.55n 1 348.5n 1 348.55n 0 369n 0 369.05n 1 370n 1 370.05n 0
+ 647.5n 0 647.55n 1 648.5n 1 648.55n 0)
xspad spad_an photon spad_model

xtop vdda vddd 0 ibias clk rst_n start stop spad_an out hit mode0 mode1 cal0 cal1 cal2 cal3 cal4 tac_top
xadc out sample vdda 0 adc_input

.include $ROOT/spice/tac_top.spice

.option klu
.save v(clk) v(vdda) v(out) v(spad_an) v(stop) v(hit) v(xtop.det_en) v(xtop.arm)
.tran 2n 880n 0 0.5n

.control
run

meas tran vsup find v(vdda) at=10n
let vh = vsup / 2
let errors = 0

* frame 1, a return 20 ns after the shot
meas tran t_shot1 when v(clk)=vh rise=15 from=20n
meas tran t_photon1 when v(spad_an)=0.5 rise=1 from=60n
meas tran held1 find v(out) at=90n
let return_ns = (t_photon1 - t_shot1) * 1e9
echo "return_ns = $&return_ns"

* frame 2, the SPAD fires before the shot and recovers in time for the same return
meas tran t_shot2 when v(clk)=vh rise=15 from=320n
meas tran t_ambient2 when v(spad_an)=0.5 rise=1 from=340n
meas tran t_arm2 when v(xtop.arm)=vh rise=1 from=340n
let t_open2 = t_arm2 + 1n
meas tran det_open2 find v(xtop.det_en) at=t_open2
meas tran held2 find v(out) at=390n
let ambient_lead_ns = (t_arm2 - t_ambient2) * 1e9
let busy_held_mv = (held2 - held1) * 1e3
echo "ambient_lead_ns = $&ambient_lead_ns"
echo "busy_held_mv = $&busy_held_mv"
if det_open2 < 0.8 * vsup
  let errors = errors + 1
  echo "check failed: det_en is not high 1 ns after arm with the SPAD busy"
end
if abs(busy_held_mv) > 0.5
  let errors = errors + 1
  echo "check failed: the return after an ambient photon holds another level"
end

* frame 3, the SPAD fires before the shot and no return follows
meas tran det_min3 min v(xtop.det_en) from=652n to=848.5n
if det_min3 < 0.8 * vsup
  let errors = errors + 1
  echo "check failed: det_en is not high through the frame with no return"
end

* hit is set by the first two frames, held through the third and low after it
meas tran hit_min12 min v(hit) from=75n to=848.5n
meas tran hit_max3 max v(hit) from=856n to=880n
if hit_min12 < 0.8 * vsup
  let errors = errors + 1
  echo "check failed: hit is not held high from the first return to the end of the third frame"
end
if hit_max3 > 0.2 * vsup
  let errors = errors + 1
  echo "check failed: hit is high after the frame with no return"
end

echo "errors = $&errors"
rusage totalcputime
.endc
.end
