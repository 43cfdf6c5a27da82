sequencer alone over one log window

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vss vss 0 0
vclk clk_src 0 pulse(0 {vdd} 14.975n 50p 50p 0.95n 2n 70)
vstart start_src 0 pulse(0 {vdd} 19.275n 50p 50p 1.95n 2470n 1)
vstop stop_src 0 0
vrst rst_src 0 pwl(0 0 4n 0 4.05n {vdd})
xbclk clk_src vss vss vdrv vdrv clk sky130_fd_sc_hd__buf_2
xbstart start_src vss vss vdrv vdrv start sky130_fd_sc_hd__buf_2
xbstop stop_src vss vss vdrv vdrv stop sky130_fd_sc_hd__buf_2
xbrst rst_src vss vss vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
xdut vdd vss clk rst_n start stop ramp_en log_end pretrack arm
+ step0 step1 step2 step3 step4 step5 step6 step7 step8 step9 step10 step11 step12 step13 step14 step15
+ step16 step17 step18 step19 step20 step21 step22 step23 step24 step25 step26 step27 step28 step29 step30 step31
+ fe_stop fe_cal 0 0 0 0 0 0 0
+ tac_seq

* ramp load on ramp_en, 128 gates and the line
cl_ramp_en ramp_en vss 150f

.option klu
.save v(clk) v(vdd) v(ramp_en) v(log_end) v(pretrack) v(step0) v(step31)
.tran 0.1n 150n

.control
run
meas tran vsup find v(vdd) at=10n
let vh = vsup / 2
meas tran t_shot when v(clk)=vh rise=15 from=20n
meas tran t_pretrack_fall when v(pretrack)=vh fall=1 from=20n
meas tran t_step0 when v(step0)=vh rise=1 from=20n
meas tran t_step31 when v(step31)=vh rise=1 from=20n
meas tran t_log_end when v(log_end)=vh rise=1 from=60n
meas tran t_ramp_off when v(ramp_en)=vh fall=1 from=60n
meas tran step0_after find v(step0) at=140n
let pretrack_fall_ns = (t_pretrack_fall - t_shot) * 1e9
let step0_ns = (t_step0 - t_shot) * 1e9
let step31_ns = (t_step31 - t_shot) * 1e9
let log_end_ns = (t_log_end - t_shot) * 1e9
let ramp_off_ns = (t_ramp_off - t_log_end) * 1e9
echo "pretrack_fall_ns = $&pretrack_fall_ns"
echo "step0_ns = $&step0_ns"
echo "step31_ns = $&step31_ns"
echo "log_end_ns = $&log_end_ns"
echo "ramp_off_ns = $&ramp_off_ns"
let errors = 0
if abs(log_end_ns - 64) > 2
  let errors = errors + 1
end
if step0_after > vh
  let errors = errors + 1
end
echo "errors = $&errors"
rusage totalcputime
.endc
.end
