two converter columns on one ramp over compressive, calibration and short-range frames, with hit checked through the next frame

* supplies through the on-chip grid, the bench drivers on their own rail
vdda_in vdda_in 0 {vdd}
vddd_in vddd_in 0 {vdd}
rgrid_a vdda_in vdda 1
rgrid_d vddd_in vddd 1
vdrv vdrv 0 {vdd}
ibias vdda ibias 1u

* clock in bursts around each frame's log window
* The bench stops its clock between the bursts to keep the run short. The
* free-running clock's cost on the first clock gate is measured in a window
* after the first burst's log window and added wherever the clock is stopped.
vclk1 clk_1 0 pulse(0 {vdd} 14.975n 50p 50p 0.95n 2n 70)
vclk2 clk_2 clk_1 pulse(0 {vdd} 2484.975n 50p 50p 0.95n 2n 55)
vclk3 clk_3 clk_2 pulse(0 {vdd} 4954.975n 50p 50p 0.95n 2n 55)
vclk4 clk_4 clk_3 pulse(0 {vdd} 7424.975n 50p 50p 0.95n 2n 52)
vclk5 clk_5 clk_4 pulse(0 {vdd} 7724.975n 50p 50p 0.95n 2n 51)
vclk6 clk_6 clk_5 pulse(0 {vdd} 8024.975n 50p 50p 0.95n 2n 51)
vclk7 clk_7 clk_6 pulse(0 {vdd} 8324.975n 50p 50p 0.95n 2n 51)
vclk8 clk_src clk_7 pulse(0 {vdd} 8624.975n 50p 50p 0.95n 2n 61)

* frame controls, compressive shots at 49, 2519, 4989 and 7459 ns, a calibration frame at stage 5
* with its shot at 7759 ns, and short-range shots at 8059, 8359 and 8659 ns, each start 300 ns
* after the last once the compressive frames are over
vstart start_src 0 pwl(0 0 19.275n 0 19.325n {vdd} 21.275n {vdd} 21.325n 0
+ 2489.275n 0 2489.325n {vdd} 2491.275n {vdd} 2491.325n 0 4959.275n 0 4959.325n {vdd} 4961.275n {vdd} 4961.325n 0
+ 7429.275n 0 7429.325n {vdd} 7431.275n {vdd} 7431.325n 0 7729.275n 0 7729.325n {vdd} 7731.275n {vdd} 7731.325n 0
+ 8029.275n 0 8029.325n {vdd} 8031.275n {vdd} 8031.325n 0 8329.275n 0 8329.325n {vdd} 8331.275n {vdd} 8331.325n 0
+ 8629.275n 0 8629.325n {vdd} 8631.275n {vdd} 8631.325n 0)
* modes, changed between frames only
vmode0 mode0_src 0 pwl(0 0 7930n 0 7930.05n {vdd})
vmode1 mode1_src 0 pwl(0 0 7630n 0 7630.05n {vdd} 7930n {vdd} 7930.05n 0)
vcal0 cal0_src 0 pwl(0 0 7630n 0 7630.05n {vdd})
vcal2 cal2_src 0 pwl(0 0 7630n 0 7630.05n {vdd})
vstop stop_src 0 pulse(0 {vdd} 2048.975n 50p 50p 3.95n 2470n 3)
vrst rst_src 0 pwl(0 0 4n 0 4.05n {vdd})
vsample sample_src 0 pulse(0 {vdd} 2058.975n 50p 50p 189.95n 2470n 3)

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

* photons
* frame 1: a in step 1, b at 500 ns in the linear window
* frame 2: none, a miss in both columns
* frames 3 and 4: a in step 2 and b in step 5
* frame 5, calibration: a in step 1 and b in step 3, both to be ignored
* short-range frames 6 to 8: a in step 2 and b in step 5, then b in step 2, then a in step 2
* Each photon comes 1.7 ns after its step's clock edge, which is past the step
* current's edge at tt and past det_en rising after the shot at every corner.
* Only the first frame's photon in step 1 comes 1.95 ns after the shot edge,
* because det_en rises 1.76 ns after it at ss_cold.
vphoton_a photon_a 0 pwl(0 0 50.95n 0 51n 1 51.45n 1 51.5n 0
+ 4992.7n 0 4992.75n 1 4993.2n 1 4993.25n 0 7462.7n 0 7462.75n 1 7463.2n 1 7463.25n 0
+ 7760.7n 0 7760.75n 1 7761.2n 1 7761.25n 0 8062.7n 0 8062.75n 1 8063.2n 1 8063.25n 0
+ 8662.7n 0 8662.75n 1 8663.2n 1 8663.25n 0)
vphoton_b photon_b 0 pwl(0 0 549n 0 549.05n 1 549.5n 1 549.55n 0
+ 4998.7n 0 4998.75n 1 4999.2n 1 4999.25n 0 7468.7n 0 7468.75n 1 7469.2n 1 7469.25n 0
+ 7764.7n 0 7764.75n 1 7765.2n 1 7765.25n 0 8068.7n 0 8068.75n 1 8069.2n 1 8069.25n 0
+ 8362.7n 0 8362.75n 1 8363.2n 1 8363.25n 0)
xspad_a spad_an_a photon_a spad_model
xspad_b spad_an_b photon_b spad_model

xpair vdda vddd 0 ibias clk rst_n start stop spad_an_a spad_an_b out_a out_b hit_a hit_b
+ mode0 mode1 cal0 cal1 cal2 cal3 cal4 tac_pair
xadc_a out_a sample vdda 0 adc_input
xadc_b out_b sample vdda 0 adc_input

.include $ROOT/spice/tac_pair.spice

* KLU with a 1 Tohm shunt on every node: with the drawn front ends KLU alone cut the step to a few
* picoseconds from the first point (20 ns took over 900 s against 198 s with the shunt), and the
* default solver ran past 100 minutes. The shunt leaks about 0.07 mV from the hold node over 2 us.
.option klu rshunt=1e12
.save v(clk) v(vdda_in) v(start) v(stop) v(out_a) v(out_b) v(spad_an_a) v(spad_an_b) v(hit_a) v(hit_b)
+ v(xpair.det_en_a) v(xpair.det_en_b) v(xpair.track_a) v(xpair.track_b)
+ v(xpair.log_end) v(xpair.arm) v(xpair.pretrack) v(xpair.step0) v(xpair.step5) v(xpair.step31)
+ i(vdda_in) i(vddd_in)
* A 2 ns step between the clock bursts fails to converge and is cut back, at
* about forty Newton iterations for each point kept, so the step is held to 0.5 ns.
.tran 2n 8745n 0 0.5n

.control
run

* every measure starts at a value no measure gives, so one that fails is counted
set shared = ( vsup t_start1 t_start2 t_start3 t_start4 t_stop1 t_stop2 t_stop3 )
set shared = ( $shared t_shot1 t_shot2 t_shot3 t_shot4 t_arm1 t_arm2 t_arm3 t_arm4 )
set shared = ( $shared t_pretrack_fall1 t_pretrack_fall2 t_pretrack_fall3 t_pretrack_fall4 )
set shared = ( $shared t_log_end1 t_log_end2 t_log_end3 step0_after1 step0_after2 step0_after3 )
set shared = ( $shared step31_after1 step31_after2 step31_after3 t_step0_rise1 )
set shared = ( $shared q_vdda q_vddd q_vdda_period q_vddd_period q_clocked q_quiet )
set column = ( t_det_rise1 t_det_rise2 t_det_rise3 t_det_rise4 t_det_fall1 t_det_fall2 t_det_fall3 t_det_fall4 )
set column = ( $column det_pre1 det_pre2 det_pre3 det_pre4 t_photon1 t_photon3 t_photon4 )
set column = ( $column track_stop1 track_stop2 track_stop3 held1 held1_late held3 held4 )
set column = ( $column top2 kept2 late2 )
set column = ( $column hit_before1 t_hit_rise1 hit_after1 hit_next1 t_hit_fall2 hit_after2 hit_next2 )
set column = ( $column t_hit_rise3 hit_after3 hit_next3 )
set shared = ( $shared t_start5 t_start6 t_start7 t_start8 t_step5_rise5 )
set shared = ( $shared t_log_end7 t_log_end8 q_short_vdda q_short_vddd )
set column = ( $column t_det_rise5 det_min5 t_det_fall5 held5 out_line2 t_det_fall6 t_det_fall7 t_det_fall8 )
set column = ( $column held6 held7 held8 hit_cal5 hit_short6 hit_short8 )
set shared = ( $shared hit_short7_a hit_short7_b hit_short8_high_a )
set measured = ( $shared )
foreach side a b
  foreach name $column
    set measured = ( $measured {$name}_$side )
  end
end
foreach name $measured
  let $name = -999
end
let errors = 0

meas tran vsup find v(vdda_in) at=10n
let vh = vsup / 2

* shared sequencer, each frame
meas tran t_start1 when v(start)=vh rise=1 from=15n
meas tran t_start2 when v(start)=vh rise=1 from=2485n
meas tran t_start3 when v(start)=vh rise=1 from=4955n
meas tran t_start4 when v(start)=vh rise=1 from=7425n
meas tran t_stop1 when v(stop)=vh rise=1 from=2000n
meas tran t_stop2 when v(stop)=vh rise=1 from=4470n
meas tran t_stop3 when v(stop)=vh rise=1 from=6940n
meas tran t_shot1 when v(clk)=vh rise=15 from=t_start1
meas tran t_shot2 when v(clk)=vh rise=15 from=t_start2
meas tran t_shot3 when v(clk)=vh rise=15 from=t_start3
meas tran t_shot4 when v(clk)=vh rise=15 from=t_start4
meas tran t_arm1 when v(xpair.arm)=vh rise=1 from=t_start1
meas tran t_arm2 when v(xpair.arm)=vh rise=1 from=t_start2
meas tran t_arm3 when v(xpair.arm)=vh rise=1 from=t_start3
meas tran t_arm4 when v(xpair.arm)=vh rise=1 from=t_start4
meas tran t_pretrack_fall1 when v(xpair.pretrack)=vh fall=1 from=t_start1
meas tran t_pretrack_fall2 when v(xpair.pretrack)=vh fall=1 from=t_start2
meas tran t_pretrack_fall3 when v(xpair.pretrack)=vh fall=1 from=t_start3
meas tran t_pretrack_fall4 when v(xpair.pretrack)=vh fall=1 from=t_start4
meas tran t_log_end1 when v(xpair.log_end)=vh rise=1 from=60n
meas tran t_log_end2 when v(xpair.log_end)=vh rise=1 from=2530n
meas tran t_log_end3 when v(xpair.log_end)=vh rise=1 from=5000n
meas tran step0_after1 find v(xpair.step0) at=130n
meas tran step0_after2 find v(xpair.step0) at=2600n
meas tran step0_after3 find v(xpair.step0) at=5070n
meas tran step31_after1 find v(xpair.step31) at=130n
meas tran step31_after2 find v(xpair.step31) at=2600n
meas tran step31_after3 find v(xpair.step31) at=5070n

meas tran t_step0_rise1 when v(xpair.step0)=vh rise=1 from=t_start1
let clk_to_step0_ns = (t_step0_rise1 - t_shot1) * 1e9
echo "clk_to_step0_ns = $&clk_to_step0_ns"

foreach frame 1 2 3 4
  let pretrack_fall_ns = (t_pretrack_fall{$frame} - t_shot{$frame}) * 1e9
  echo "pretrack_fall_ns_{$frame} = $&pretrack_fall_ns"
  if pretrack_fall_ns > 2
    let errors = errors + 1
    echo "check failed: pretrack outlasts the shot period in frame $frame"
  end
end
foreach frame 1 2 3
  let log_end_ns = (t_log_end{$frame} - t_shot{$frame}) * 1e9
  echo "log_end_ns_{$frame} = $&log_end_ns"
  if abs(log_end_ns - 64) > 2
    let errors = errors + 1
    echo "check failed: log_end is off time in frame $frame"
  end
  let stage_first = step0_after{$frame}
  let stage_last = step31_after{$frame}
  if stage_first > vh
    let errors = errors + 1
    echo "check failed: stage 1 still set after log_end in frame $frame"
  end
  if stage_last > vh
    let errors = errors + 1
    echo "check failed: stage 32 still set after log_end in frame $frame"
  end
end

* each column, its front end and phases
foreach side a b
  foreach frame 1 2 3 4
    let start_late = t_start{$frame} + 3n
    let shot_late = t_shot{$frame} - 1n
    meas tran det_pre{$frame}_$side max v(xpair.det_en_$side) from=start_late to=shot_late
    meas tran t_det_rise{$frame}_$side when v(xpair.det_en_$side)=vh rise=1 from=t_start{$frame}
    meas tran t_det_fall{$frame}_$side when v(xpair.det_en_$side)=vh fall=1 from=t_arm{$frame}
  end
  meas tran t_photon1_$side when v(spad_an_$side)=0.5 rise=1 from=t_start1
  meas tran t_photon3_$side when v(spad_an_$side)=0.5 rise=1 from=t_start3
  meas tran t_photon4_$side when v(spad_an_$side)=0.5 rise=1 from=t_start4
  foreach frame 1 2 3
    let stop_early = t_stop{$frame} - 8n
    let stop_late = t_stop{$frame} + 11n
    meas tran track_stop{$frame}_$side max v(xpair.track_$side) from=stop_early to=stop_late
  end

  foreach frame 1 2 3 4
    let arm_to_det_ns = (t_det_rise{$frame}_$side - t_arm{$frame}) * 1e9
    echo "arm_to_det_ns_{$side}{$frame} = $&arm_to_det_ns"
    if arm_to_det_ns < 0 | arm_to_det_ns > 1
      let errors = errors + 1
      echo "check failed: det_en of column $side does not rise at arm in frame $frame"
    end
    let det_pre = det_pre{$frame}_$side
    if det_pre > vh
      let errors = errors + 1
      echo "check failed: det_en of column $side is high in the pre-track of frame $frame"
    end
  end

  * frame ends, a photon in frames 1, 3 and 4 and stop in frame 2
  foreach frame 1 3 4
    let photon_to_det_ns = (t_det_fall{$frame}_$side - t_photon{$frame}_$side) * 1e9
    let det_to_photon_ns = (t_photon{$frame}_$side - t_det_rise{$frame}_$side) * 1e9
    echo "photon_to_det_ns_{$side}{$frame} = $&photon_to_det_ns"
    echo "det_to_photon_ns_{$side}{$frame} = $&det_to_photon_ns"
    if photon_to_det_ns < 0 | photon_to_det_ns > 1
      let errors = errors + 1
      echo "check failed: det_en of column $side does not fall at its photon in frame $frame"
    end
  end
  let stop_to_det_ns = (t_det_fall2_$side - t_stop2) * 1e9
  echo "stop_to_det_ns_{$side}2 = $&stop_to_det_ns"
  if stop_to_det_ns < 0 | stop_to_det_ns > 1
    let errors = errors + 1
    echo "check failed: det_en of column $side does not fall at stop in the miss frame"
  end

  foreach frame 1 2 3
    let track_stop = track_stop{$frame}_$side
    if track_stop > vh
      let errors = errors + 1
      echo "check failed: track of column $side pulses at stop in frame $frame"
    end
  end
end

* held values
* Log detections are read 28 ns after their shots, the linear one 20 ns after
* its photon and again just before the next start.
foreach side a b
  meas tran held1_$side find v(out_$side) at=569n
  meas tran held1_late_$side find v(out_$side) at=2485n
  meas tran held3_$side find v(out_$side) at=5017n
  meas tran held4_$side find v(out_$side) at=7487n
  meas tran top2_$side find v(out_$side) at=4519n
  meas tran kept2_$side find v(out_$side) at=4528n
  meas tran late2_$side find v(out_$side) at=4955n

  let held1_mv = held1_$side * 1e3
  let held3_mv = held3_$side * 1e3
  let held4_mv = held4_$side * 1e3
  let held1_kept_mv = (held1_late_$side - held1_$side) * 1e3
  let miss_top_mv = kept2_$side * 1e3
  let stop_step_mv = (kept2_$side - top2_$side) * 1e3
  let miss_kept_mv = (late2_$side - kept2_$side) * 1e3
  let history_mv = (held4_$side - held3_$side) * 1e3
  echo "held1_mv_$side = $&held1_mv"
  echo "held1_kept_mv_$side = $&held1_kept_mv"
  echo "held3_mv_$side = $&held3_mv"
  echo "held4_mv_$side = $&held4_mv"
  echo "miss_top_mv_$side = $&miss_top_mv"
  echo "stop_step_mv_$side = $&stop_step_mv"
  echo "miss_kept_mv_$side = $&miss_kept_mv"
  echo "history_mv_$side = $&history_mv"

  if abs(miss_kept_mv) > 1
    let errors = errors + 1
    echo "check failed: the miss frame does not keep column $side at its held top"
  end
  if held3_$side > top2_$side - 0.1
    let errors = errors + 1
    echo "check failed: frame 3 does not hold a log value in column $side"
  end
  if abs(history_mv) > 0.5
    let errors = errors + 1
    echo "check failed: column $side holds a different value after a detection than after a miss"
  end
end

* order along the one log curve: a in step 1, a in step 2, b in step 5, b at 500 ns, the top
if held1_a > held3_a
  let errors = errors + 1
  echo "check failed: a step 1 detection holds above a step 2 detection"
end
if held3_a > held3_b - 1m
  let errors = errors + 1
  echo "check failed: column a in step 2 does not hold below column b in step 5"
end
if held1_b < held3_b + 20m | held1_b > top2_b - 0.1
  let errors = errors + 1
  echo "check failed: the 500 ns detection of column b is not in its linear range"
end

* hit through the next frame
* hit may change only where its own column's det_en falls. Each window runs
* from 1 ns after one frame end to the next start, which holds that frame's
* ADC sample, or from that start to the next frame end, which holds the other
* column's frame end. After a photon hit must be high, after stop low.
foreach side a b
  meas tran hit_before1_$side max v(hit_$side) from=10n to=t_det_fall1_$side
  meas tran t_hit_rise1_$side when v(hit_$side)=vh rise=1 from=10n
  let after = t_det_fall1_$side + 1n
  meas tran hit_after1_$side min v(hit_$side) from=after to=t_start2
  meas tran hit_next1_$side min v(hit_$side) from=t_start2 to=t_det_fall2_$side
  meas tran t_hit_fall2_$side when v(hit_$side)=vh fall=1 from=t_start2
  let after = t_det_fall2_$side + 1n
  meas tran hit_after2_$side max v(hit_$side) from=after to=t_start3
  meas tran hit_next2_$side max v(hit_$side) from=t_start3 to=t_det_fall3_$side
  meas tran t_hit_rise3_$side when v(hit_$side)=vh rise=1 from=t_start3
  let after = t_det_fall3_$side + 1n
  meas tran hit_after3_$side min v(hit_$side) from=after to=t_start4
  meas tran hit_next3_$side min v(hit_$side) from=t_start4 to=t_det_fall4_$side

  let hit_rise1_ns = (t_hit_rise1_$side - t_det_fall1_$side) * 1e9
  let hit_fall2_ns = (t_hit_fall2_$side - t_det_fall2_$side) * 1e9
  let hit_rise3_ns = (t_hit_rise3_$side - t_det_fall3_$side) * 1e9
  echo "hit_rise_ns_{$side}1 = $&hit_rise1_ns"
  echo "hit_fall_ns_{$side}2 = $&hit_fall2_ns"
  echo "hit_rise_ns_{$side}3 = $&hit_rise3_ns"

  if hit_before1_$side > vh
    let errors = errors + 1
    echo "check failed: hit of column $side is high before its first frame ends"
  end
  if hit_rise1_ns < 0 | hit_rise1_ns > 1
    let errors = errors + 1
    echo "check failed: hit of column $side does not rise where the photon ends frame 1"
  end
  if hit_after1_$side < vh
    let errors = errors + 1
    echo "check failed: hit of column $side falls after frame 1 before the next start"
  end
  if hit_next1_$side < vh
    let errors = errors + 1
    echo "check failed: hit of column $side falls during frame 2 before it ends"
  end
  if hit_fall2_ns < 0 | hit_fall2_ns > 1
    let errors = errors + 1
    echo "check failed: hit of column $side does not fall where stop ends the miss frame"
  end
  if hit_after2_$side > vh
    let errors = errors + 1
    echo "check failed: hit of column $side rises after the miss frame before the next start"
  end
  if hit_next2_$side > vh
    let errors = errors + 1
    echo "check failed: hit of column $side rises during frame 3 before it ends"
  end
  if hit_rise3_ns < 0 | hit_rise3_ns > 1
    let errors = errors + 1
    echo "check failed: hit of column $side does not rise where the photon ends frame 3"
  end
  if hit_after3_$side < vh
    let errors = errors + 1
    echo "check failed: hit of column $side falls after frame 3 before the next start"
  end
  if hit_next3_$side < vh
    let errors = errors + 1
    echo "check failed: hit of column $side falls during frame 4"
  end
end

* power over frame 3, one detection in each column
* The row is the energy from start to stop over that span, as the single
* converter's frame bench gives its power. The energy of the whole 2470 ns
* period, from just before the third start to just before the fourth, is
* printed beside it. The clock runs from each start to the end of its burst,
* and the free clock's cost is added for the rest.
meas tran q_vdda integ i(vdda_in) from=t_start3 to=t_stop3
meas tran q_vddd integ i(vddd_in) from=t_start3 to=t_stop3
meas tran q_vdda_period integ i(vdda_in) from=4959n to=7429n
meas tran q_vddd_period integ i(vddd_in) from=4959n to=7429n
meas tran q_clocked integ i(vddd_in) from=130n to=150n
meas tran q_quiet integ i(vddd_in) from=250n to=270n
let burst3_end = 5064.975n
let burst4_start = 7424.975n
let clock_idle_uw = -(q_clocked - q_quiet) / 20n * vsup * 1e6
let frame_time = t_stop3 - t_start3
let power_vdda_uw_column = -q_vdda / frame_time * vsup * 1e6 / 2
let power_vddd_uw_column = (-q_vddd / frame_time * vsup * 1e6 + clock_idle_uw * (t_stop3 - burst3_end) / frame_time) / 2
let power_uw_column = power_vdda_uw_column + power_vddd_uw_column
let idle_ns = 2470 - (burst3_end - 4959n + 7429n - burst4_start) * 1e9
let power_period_uw_column = (-(q_vdda_period + q_vddd_period) / 2470n * vsup * 1e6 + clock_idle_uw * idle_ns / 2470) / 2
echo "clock_idle_uw = $&clock_idle_uw"
echo "power_vdda_uw_column = $&power_vdda_uw_column"
echo "power_vddd_uw_column = $&power_vddd_uw_column"
echo "power_period_uw_column = $&power_period_uw_column"
echo "power_uw_column = $&power_uw_column"

* frame 5, calibration at stage 5
* Both columns ignore their photons and stop on stage 5's edge, and both hold the same value.
meas tran t_start5 when v(start)=vh rise=1 from=7720n
meas tran t_step5_rise5 when v(xpair.step5)=vh rise=1 from=t_start5
foreach side a b
  meas tran t_det_rise5_$side when v(xpair.det_en_$side)=vh rise=1 from=t_start5
  let ignore_from = t_det_rise5_$side + 0.3n
  let ignore_to = t_step5_rise5 - 0.1n
  meas tran det_min5_$side min v(xpair.det_en_$side) from=ignore_from to=ignore_to
  meas tran t_det_fall5_$side when v(xpair.det_en_$side)=vh fall=1 from=t_start5
  meas tran held5_$side find v(out_$side) at=7787n
  let cal_lag_ns = (t_det_fall5_$side - t_step5_rise5) * 1e9
  echo "cal_lag_ns_$side = $&cal_lag_ns"
  if det_min5_$side < 0.8 * vsup
    let errors = errors + 1
    echo "check failed: a photon drops det_en of column $side in the calibration frame"
  end
  if cal_lag_ns < 0 | cal_lag_ns > 1
    let errors = errors + 1
    echo "check failed: det_en of column $side does not fall on the calibration stage's edge"
  end
  if held5_$side < held3_a + 1m | held5_$side > top2_$side - 0.1
    let errors = errors + 1
    echo "check failed: column $side does not hold the log value of stage 5 in the calibration frame"
  end
end
let cal_columns_mv = (held5_a - held5_b) * 1e3
echo "cal_columns_mv = $&cal_columns_mv"
if abs(cal_columns_mv) > 2
  let errors = errors + 1
  echo "check failed: the columns hold different values in the calibration frame"
end

* frames 6 to 8, short range, starts 300 ns apart
* Frame 6 repeats frame 3 (a in step 2, b in step 5), so each column must hold what it held there.
* A miss stops at log_end and holds the step-32 level with the steering step of a stop: column a
* misses in frame 7 and column b in frame 8.
meas tran t_start6 when v(start)=vh rise=1 from=8020n
meas tran t_start7 when v(start)=vh rise=1 from=8320n
meas tran t_start8 when v(start)=vh rise=1 from=8620n
meas tran t_log_end7 when v(xpair.log_end)=vh rise=1 from=t_start7
meas tran t_log_end8 when v(xpair.log_end)=vh rise=1 from=t_start8
foreach side a b
  let t_line = t_log_end2 + 2n
  meas tran out_line2_$side find v(out_$side) at=t_line
  meas tran t_det_fall6_$side when v(xpair.det_en_$side)=vh fall=1 from=t_start6
  meas tran t_det_fall7_$side when v(xpair.det_en_$side)=vh fall=1 from=t_start7
  meas tran t_det_fall8_$side when v(xpair.det_en_$side)=vh fall=1 from=t_start8
  meas tran held6_$side find v(out_$side) at=8087n
  meas tran held7_$side find v(out_$side) at=8440n
  meas tran held8_$side find v(out_$side) at=8740n
  let short_after_mv = (held6_$side - held3_$side) * 1e3
  echo "short_after_mv_$side = $&short_after_mv"
  if abs(short_after_mv) > 0.5
    let errors = errors + 1
    echo "check failed: the short-range detection of column $side differs from the compressive one"
  end
end
let short_stop_ns_a = (t_det_fall7_a - t_log_end7) * 1e9
let short_stop_ns_b = (t_det_fall8_b - t_log_end8) * 1e9
let short_top_mv_a = (held7_a - out_line2_a - kept2_a + top2_a) * 1e3
let short_top_mv_b = (held8_b - out_line2_b - kept2_b + top2_b) * 1e3
foreach side a b
  let short_stop_ns = short_stop_ns_$side
  let short_top_mv = short_top_mv_$side
  echo "short_stop_ns_$side = $&short_stop_ns"
  echo "short_top_mv_$side = $&short_top_mv"
  if short_stop_ns < 0 | short_stop_ns > 1
    let errors = errors + 1
    echo "check failed: det_en of column $side does not fall at log_end in its short-range miss"
  end
  if abs(short_top_mv) > 2
    let errors = errors + 1
    echo "check failed: the short-range miss of column $side does not hold the step-32 level"
  end
end

* a late event in the other column
* Column a detects in step 2 in frames 6 and 8, and column b detects in step 5 in frame 6 and misses
* in frame 8. The difference is crosstalk from b's later photon into a's held value, which the
* design review bounds at 0.5 mV like the crosstalk of pair_log. It is printed here and checked
* by python3 -m tac.bounds, not counted as an error of the frame.
let late_crosstalk_mv = (held8_a - held6_a) * 1e3
echo "late_crosstalk_mv = $&late_crosstalk_mv"

* hit through the next frame in calibration and short range
* a: set by calibration, a photon, a miss, then a photon
* b: set by calibration, a photon, a photon, then a miss
foreach side a b
  let after = t_det_fall5_$side + 1n
  meas tran hit_cal5_$side min v(hit_$side) from=after to=t_det_fall6_$side
  let after = t_det_fall6_$side + 1n
  meas tran hit_short6_$side min v(hit_$side) from=after to=t_det_fall7_$side
  let after = t_det_fall8_$side + 1n
  meas tran hit_short8_$side max v(hit_$side) from=after to=8745n
end
let after = t_det_fall7_a + 1n
meas tran hit_short7_a max v(hit_a) from=after to=t_det_fall8_a
let after = t_det_fall7_b + 1n
meas tran hit_short7_b min v(hit_b) from=after to=t_det_fall8_b
let after = t_det_fall8_a + 1n
meas tran hit_short8_high_a min v(hit_a) from=after to=8745n
foreach name hit_cal5_a hit_cal5_b hit_short6_a hit_short6_b hit_short7_b hit_short8_high_a
  if $name < 0.8 * vsup
    let errors = errors + 1
    echo "check failed: $name, hit is low where it must be high"
  end
end
foreach name hit_short7_a hit_short8_b
  if $name > 0.2 * vsup
    let errors = errors + 1
    echo "check failed: $name, hit is high after a short-range miss"
  end
end

* power of short-range frames back to back, start to start
* The free clock's cost is added for the 198 ns of the period where the bench stops its clock.
meas tran q_short_vdda integ i(vdda_in) from=t_start7 to=t_start8
meas tran q_short_vddd integ i(vddd_in) from=t_start7 to=t_start8
let short_period = t_start8 - t_start7
let power_short_vddd_uw = -q_short_vddd / short_period * vsup * 1e6 + clock_idle_uw * 198n / short_period
let power_short_uw_column = (-q_short_vdda / short_period * vsup * 1e6 + power_short_vddd_uw) / 2
echo "power_short_uw_column = $&power_short_uw_column"
echo "power_short_vddd_uw = $&power_short_vddd_uw"

foreach name $measured
  if $name = -999
    let errors = errors + 1
    echo "check failed: no value for $name"
  end
end

echo "errors = $&errors"
rusage totalcputime
.endc
.end
