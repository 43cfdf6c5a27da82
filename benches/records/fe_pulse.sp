front end photon pulse: how long an avalanche can clear the enable latch

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
ibias vdrv nbias 1u
xmbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

varm_in arm_in 0 pwl(0 0 20n 0 20.1n {vdd})
vrst_in rst_in 0 pwl(0 0 5n 0 5.1n {vdd})
xbarm arm_in 0 0 vdrv vdrv arm sky130_fd_sc_hd__buf_2
xbrst rst_in 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
xbstop 0 0 0 vdrv vdrv stop sky130_fd_sc_hd__buf_2
xbcal 0 0 0 vdrv vdrv cal sky130_fd_sc_hd__buf_2

vphoton photon 0 pwl(0 0 40n 0 40.05n 1 40.5n 1 40.55n 0)
xspad spad_an photon spad_model

xdut vdd 0 nbias spad_an arm stop cal rst_n det_en hit tac_spad_fe
chit hit 0 5f
cload det_en 0 20f

.tran 5p 60n

.control
run
meas tran vsup find v(vdd) at=10n
let vh = vsup / 2
* blank rising ends the photon pulse, and q falling is the latch clearing
meas tran t_fire when v(xdut.fire_n)=vh fall=1 from=35n
meas tran t_blank when v(xdut.blank)=vh rise=1 from=35n
meas tran t_clear when v(xdut.q)=vh fall=1 from=35n
let pulse_ns = (t_blank - t_fire) * 1e9
let clear_ns = (t_clear - t_fire) * 1e9
echo "pulse_ns = $&pulse_ns"
echo "clear_ns = $&clear_ns"
.endc
.end
