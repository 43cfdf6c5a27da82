tac_seq energy of one frame's clocked part, and the free clock's cost with both gates shut

* The sequencer alone on its own supply, the drivers on theirs. The clock runs
* free, start comes 0.3 ns after the edge at 19 ns and the shot 15 clock edges
* later. The energy is taken from start to 90 ns after the shot, which holds the
* pre-track count, the 33 step-clock edges of the log window and the close of
* the gates; the free clock's cost is taken after that, with both gates shut.
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vss vss 0 0
vclk clk_src 0 pulse(0 {vdd} 0.975n 50p 50p 0.95n 2n)
vstart start_src 0 pwl(0 0 19.275n 0 19.325n {vdd} 21.275n {vdd} 21.325n 0)
vstop stop_src 0 0
vrst rst_src 0 pwl(0 0 4n 0 4.05n {vdd})
xbclk clk_src vss vss vdrv vdrv clk sky130_fd_sc_hd__buf_2
xbstart start_src vss vss vdrv vdrv start sky130_fd_sc_hd__buf_2
xbstop stop_src vss vss vdrv vdrv stop sky130_fd_sc_hd__buf_2
xbrst rst_src vss vss vdrv vdrv rst_n sky130_fd_sc_hd__buf_2

* compressive mode, cal 0
xdut vdd vss clk rst_n start stop ramp_en log_end pretrack arm
+ step0 step1 step2 step3 step4 step5 step6 step7 step8 step9 step10 step11 step12 step13 step14 step15
+ step16 step17 step18 step19 step20 step21 step22 step23 step24 step25 step26 step27 step28 step29 step30 step31
+ fe_stop fe_cal 0 0 0 0 0 0 0
+ tac_seq

* ramp_en's load is the ramp's 128 gates and line, the rest are left unloaded
cl_ramp_en ramp_en vss 10f

.option klu
.save v(clk) v(vdd) v(log_end) v(step31) i(vdd)

.control
tran 0.05n 200n
meas tran vsup find v(vdd) at=10n
let vh = vsup / 2
meas tran t_shot when v(clk)=vh rise=15 td=20n
meas tran t_log_end when v(log_end)=vh rise=1 td=60n
let t_end = t_shot + 90n
meas tran q_frame integ i(vdd) from=19.2n to=t_end
meas tran q_idle integ i(vdd) from=160n to=200n
let energy_pj = -q_frame * vsup * 1e12
let idle_uw = -q_idle / 40n * vsup * 1e6
let log_end_ns = (t_log_end - t_shot) * 1e9
echo "energy_pj = $&energy_pj"
echo "idle_uw = $&idle_uw"
echo "log_end_ns = $&log_end_ns"
.endc
.end
