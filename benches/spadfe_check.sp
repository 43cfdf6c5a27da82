spad front end: enable latch, quench, recharge and supply current

* supplies ramp up with rst_n held low
vdut vdd 0 pwl(0 0 20n {vdd})
vdrv vdrv 0 pwl(0 0 20n {vdd})

* bias reference, as in the bias block
ibias vdrv nbias 1u
xmbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* logic inputs through kit buffers
varm_in arm_in 0 pwl(0 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 100n 0 100.1n {vdd} 170n {vdd} 170.1n 0
+ 200n 0 200.1n {vdd} 270n {vdd} 270.1n 0 300n 0 300.1n {vdd} 370n {vdd} 370.1n 0 400n 0 400.1n {vdd} 440n {vdd} 440.1n 0
+ 475n 0 475.1n {vdd} 535n {vdd} 535.1n 0 550n 0 550.1n {vdd} 600n {vdd} 600.1n 0 615n 0 615.1n {vdd} 650n {vdd} 650.1n 0
+ 680n 0 680.1n {vdd} 740n {vdd} 740.1n 0 750n 0 750.1n {vdd} 800n {vdd} 800.1n 0 820n 0 820.1n {vdd} 870n {vdd} 870.1n 0
+ 890n 0 890.1n {vdd} 920n {vdd} 920.1n 0)
vstop_in stop_in 0 pwl(0 0 240n 0 240.1n {vdd} 260n {vdd} 260.1n 0 510n 0 510.1n {vdd} 520n {vdd} 520.1n 0
+ 850n 0 850.1n {vdd} 860n {vdd} 860.1n 0 890.25n 0 890.35n {vdd} 900n {vdd} 900.1n 0)
vrst_in rst_in 0 pwl(0 0 60n 0 60.1n {vdd} 320n {vdd} 320.1n 0 330n 0 330.1n {vdd} 446n {vdd} 446.1n 0 448n 0 448.1n {vdd}
+ 570n {vdd} 570.1n 0 575n 0 575.1n {vdd})
* calibration in the two cycles from 475n and in the last, changed only while arm is low
* The last is calibration at stage 0, whose stop comes 0.25 ns after arm.
vcal_in cal_in 0 pwl(0 0 465n 0 465.1n {vdd} 605n {vdd} 605.1n 0 880n 0 880.1n {vdd})
xbarm arm_in 0 0 vdrv vdrv arm sky130_fd_sc_hd__buf_2
xbstop stop_in 0 0 vdrv vdrv stop sky130_fd_sc_hd__buf_2
xbrst rst_in 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
xbcal cal_in 0 0 vdrv vdrv cal sky130_fd_sc_hd__buf_2

* photons: two in the first arm cycle, one after stop, one in the fifth cycle,
* three in the calibration cycle that stop ends, one in the one that rst_n ends, one in the seventh cycle,
* then a photon that sets hit, and two cycles whose SPAD fires 1.5 ns before arm, the first with a
* return 20 ns after arm and the second with none
vphoton photon 0 pwl(0 0 110n 0 110.05n 1 110.5n 1 110.55n 0 130n 0 130.05n 1 130.5n 1 130.55n 0
+ 250n 0 250.05n 1 250.5n 1 250.55n 0 410n 0 410.05n 1 410.5n 1 410.55n 0
+ 485n 0 485.05n 1 485.5n 1 485.55n 0 500n 0 500.05n 1 500.5n 1 500.55n 0 525n 0 525.05n 1 525.5n 1 525.55n 0
+ 560n 0 560.05n 1 560.5n 1 560.55n 0 625n 0 625.05n 1 625.5n 1 625.55n 0
+ 690n 0 690.05n 1 690.5n 1 690.55n 0 748.5n 0 748.55n 1 749n 1 749.05n 0 770n 0 770.05n 1 770.5n 1 770.55n 0
+ 818.5n 0 818.55n 1 819n 1 819.05n 0)
xspad spad_an photon spad_model
.include spad_model.spice

* vex as a node, so the control block can read it
vvex vex_ref 0 {vex}

xdut vdd 0 nbias spad_an arm stop cal rst_n det_en hit tac_spad_fe
* readout input load
chit hit 0 5f
* core gate load
cload det_en 0 20f

.tran 10p 935n 0 25p

.control
set num_threads=1
run

meas tran vdd_v find v(vdd) at=100n
meas tran vx find v(vex_ref) at=100n
let half_vex = vx / 2
let half_vdd = vdd_v / 2

* photon to det_en
meas tran t_an when v(spad_an)=half_vex rise=1 from=105n
meas tran t_det1 when v(det_en)=half_vdd fall=1 from=105n
let photon_to_det_ns = (t_det1 - t_an) * 1e9
echo "photon_to_det_ns = $&photon_to_det_ns"
meas tran t_anf when v(spad_an)=half_vex fall=1 from=105n
let holdoff_ns = (t_anf - t_an) * 1e9
echo "holdoff_ns = $&holdoff_ns"
meas tran t_an4 when v(spad_an)=half_vex rise=1 from=405n
meas tran t_det4 when v(det_en)=half_vdd fall=1 from=405n
let photon4_to_det_ns = (t_det4 - t_an4) * 1e9
echo "photon4_to_det_ns = $&photon4_to_det_ns"

* stop to det_en
meas tran t_stop when v(stop)=half_vdd rise=1 from=230n
meas tran t_det2 when v(det_en)=half_vdd fall=1 from=230n
let stop_to_det_ns = (t_det2 - t_stop) * 1e9
echo "stop_to_det_ns = $&stop_to_det_ns"

* arm to det_en, worst of seven cycles
let arm_to_det_ns = 0
foreach t0 95n 195n 295n 395n 470n 545n 610n
  meas tran t_arm when v(arm)=half_vdd rise=1 from=$t0
  meas tran t_en when v(det_en)=half_vdd rise=1 from=$t0
  let d = (t_en - t_arm) * 1e9
  if d > arm_to_det_ns
    let arm_to_det_ns = d
  end
end
echo "arm_to_det_ns = $&arm_to_det_ns"

* det_en state checks
let errors = 0
foreach t 105n 109.5n 205n 239.5n 305n 319.5n 405n 409.5n 480n 484.5n 490n 499.5n 505n 509.5n 555n 565n 569.5n 620n 624.5n
  meas tran v_chk find v(det_en) at=$t
  if v_chk < 0.8 * vdd_v
    let errors = errors + 1
    echo "det_en low at $t"
  end
end
foreach t 10n 20n 30n 40n 50n 70n 90n 112n 120n 135n 160n 180n 242n 255n 265n 280n 322n 335n 350n 380n 412n 430n 455n 470n 512n 518n 530n 545n 572n 580n 595n 605n 612n 627n 640n 655n
  meas tran v_chk find v(det_en) at=$t
  if v_chk > 0.2 * vdd_v
    let errors = errors + 1
    echo "det_en high at $t"
  end
end

* hit follows the end of each frame (photon, stop, reset, photon) and a reset clears it
* in calibration, stop sets hit and it holds through the next cycle until rst_n
* back in compressive mode, a photon sets it again
foreach t 112n 120n 160n 180n 205n 239.5n 412n 430n 445n 512n 518n 530n 545n 555n 565n 569.5n 627n 640n 655n
  meas tran v_chk find v(hit) at=$t
  if v_chk < 0.8 * vdd_v
    let errors = errors + 1
    echo "hit low at $t"
  end
end
foreach t 10n 40n 70n 90n 105n 242n 255n 265n 280n 305n 335n 380n 409n 450n 455n 470n 480n 499.5n 509.5n 572n 580n 595n 612n 620n 624.5n
  meas tran v_chk find v(hit) at=$t
  if v_chk > 0.2 * vdd_v
    let errors = errors + 1
    echo "hit high at $t"
  end
end

* the anode still fires in calibration, so the det_en checks above meet real avalanches
foreach t 485n 500n 560n
  meas tran v_peak max v(spad_an) from=$t to=$t+3n
  if v_peak < half_vex
    let errors = errors + 1
    echo "no avalanche at $t"
  end
end
* calibration at stage 0 sets hit, after a frame that left it low, although stop comes with arm
meas tran cal0_det_max max v(det_en) from=889n to=900n
let cal0_det_max_v = cal0_det_max
echo "cal0_det_max_v = $&cal0_det_max_v"
foreach t 905n 930n
  meas tran v_chk find v(hit) at=$t
  if v_chk < 0.8 * vdd_v
    let errors = errors + 1
    echo "calibration at stage 0: hit low at $t"
  end
end
echo "errors = $&errors"

* SPAD busy at arm
* The SPAD fires 1.5 ns before arm in the last two cycles. The frame must still open, the return
* in the first must drop det_en and set hit, and hit must be low after the second, which times no
* photon, although hit was high when it began.
let busy_errors = 0
foreach t 752n 760n 769.5n 822n 830n 849.5n
  meas tran v_chk find v(det_en) at=$t
  if v_chk < 0.8 * vdd_v
    let busy_errors = busy_errors + 1
    echo "busy at arm: det_en low at $t"
  end
end
foreach t 772n 790n 852n 865n
  meas tran v_chk find v(det_en) at=$t
  if v_chk > 0.2 * vdd_v
    let busy_errors = busy_errors + 1
    echo "busy at arm: det_en high at $t"
  end
end
foreach t 692n 745n 772n 790n 815n 830n 849.5n
  meas tran v_chk find v(hit) at=$t
  if v_chk < 0.8 * vdd_v
    let busy_errors = busy_errors + 1
    echo "busy at arm: hit low at $t"
  end
end
foreach t 853n 865n 878n
  meas tran v_chk find v(hit) at=$t
  if v_chk > 0.2 * vdd_v
    let busy_errors = busy_errors + 1
    echo "busy at arm: hit high at $t"
  end
end
meas tran t_an_busy when v(spad_an)=half_vex rise=1 from=745n
meas tran t_arm_busy when v(arm)=half_vdd rise=1 from=745n
let busy_lead_ns = (t_arm_busy - t_an_busy) * 1e9
echo "busy_lead_ns = $&busy_lead_ns"
echo "busy_errors = $&busy_errors"

* anode recharged before the second photon
meas tran v_an_rest find v(spad_an) at=129n
let anode_rest_mv = v_an_rest * 1e3
echo "anode_rest_mv = $&anode_rest_mv"

* supply current
meas tran i_avg avg i(vdut) from=60n to=460n
meas tran i_quiet avg i(vdut) from=180n to=195n
let supply_avg_ua = -i_avg * 1e6
let supply_quiet_na = -i_quiet * 1e9
* one arm cycle with two photons, spread over a 2.5 us frame
meas tran q_cycle integ i(vdut) from=95n to=195n
let frame_avg_ua = (-q_cycle / 2.5u - i_quiet * 2.4u / 2.5u) * 1e6
echo "supply_avg_ua = $&supply_avg_ua"
echo "supply_quiet_na = $&supply_quiet_na"
echo "frame_avg_ua = $&frame_avg_ua"
.endc
.end
