Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
and the first blocks were reviewed again once they had run on the schematic.
Each finding below has a failing case, a fix and the bench or run that covers
it. Bench names refer to ``signoff/tac.toml`` and ``records/sweeps.toml``.
Where no run covers a finding yet, the row says so. Figures are given at tt,
ss_cold and ff_hot in that order unless a corner is named. The tables of the plan,
the first blocks and the second reading quote the schematic runs that closed
those findings, before the repairs of R17 to R22. The last table quotes the
sign-off run of the repaired circuit (commit 03cc27e), with tac_core extracted
from its layout and the other blocks as schematics. R23's row quotes the run of commit
320edd5, which added the model on the same circuit. The table of the signed-off converter
quotes the run in which tac_ramp is drawn as well. The repaired circuit's figures for the
earlier findings are in the README.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pfet_01v8 follower needs 0.9 to 1.0 V of gate drive at ss_cold and
       compresses the linear segment after about 220 mV.
     - serious
     - A native nfet_03v3_nvt follower with a 2 uA sink, whose output sits
       above the hold node and clear of both rails at every corner.
     - ``follower`` record: sink current within 4 % over 0.4 to 1.2 V, so in
       saturation, but a gain of only 0.86 to 0.90 against the 0.95 asked,
       because the native device's body is the substrate. The linear current
       is sized for that gain, and ``linear`` meets its rows at the output.
       The gain stays open in ``signoff/pending``.
   * - R2
     - stop clears log_end before det_en falls, so track pulses and joins
       the held linear top to the log node.
     - serious
     - log_end is set at 64 ns, by stop and by rst_n, and cleared only by
       the shot. rst_n also clears det_en.
     - ``frame`` at every corner: no track pulse at stop, and the miss
       frame's held top stays within 1 mV until the next start.
       ``frame_reset`` record: the same with the front end's stop delayed by
       two kit delay cells, a power-up with rst_n low and a start pulse, and
       rst_n pulsed 1 us into a frame.
   * - R3
     - A flip-flop and the clock gate on the free 500 MHz clock push the
       total over 90 uW.
     - serious
     - A latch-free nor2b_4 and clkinv_4 on the free clock, which cost
       nothing while shut and open on start directly, and behind it latch
       gates for the count, the log window, each bank of eight stages and
       the calibration registers.
     - ``power``: 80.6 uW at tt (vdda 45.7 uW, vddd 34.9 uW with the free
       clock's 0.15 uW), the sequencer as routed with its wiring; ``frame``:
       76.2 uW with its mapping.
   * - R4
     - The log node carries 62 to 68 fF, and log_deviation fails at ff_hot.
     - serious
     - Switch 0.42/0.5 with half-size dummies, narrow cascode, node held to
       55 fF, If = Is = 0.6 uA.
     - ``logcurve``: cap_log_ff 54.5, 52.3 and 51.8 fF. Deviation 1.14,
       1.51 and 0.62 %, and 1.27, 1.60 and 0.71 % with every photon 0.3 ns
       earlier.
   * - R5
     - The previous frame's held value leaks into the first steps.
     - serious
     - Floor always on, 30 ns pre-track before the shot with the SPAD
       disarmed.
     - ``frame``: the same early photon after a miss frame and after a
       detection frame agrees within 0.5 mV (0.003, 0.21 and 0.09 mV).
       ``logcurve`` history_mv over steps 1 to 4: 0.05, 0.03 and 0.10 mV.
   * - R6
     - The linear current sized on 20 fF gives 265 to 300 mV on the real
       26 to 30 fF hold node.
     - serious
     - Current sized on the hold node at cap high with the dummy on.
     - ``linear``: swing 371, 325 and 434 mV. The slope at the end is 0.19,
       0.17 and 0.22 mV/ns.
   * - R7
     - The log_end loop through the clock gate misses 2 ns at the slow
       corner.
     - serious
     - log_end is clocked from the gate output ahead of the tree, 2 ns
       budget from clock to step current.
     - ``frame``: log_end 64.5, 64.9 and 64.4 ns after the shot edge,
       stage 1 0.92, 1.61 and 0.77 ns after it. ``logcurve`` step_settle_ns,
       from the step line's edge to 90 % of the log node's change: 2.01, 2.45
       and 1.85 ns, over the 2 ns budget at ss_cold because it includes the
       log node's own settling. No row fails. The flow's slack rows are not
       built yet.
   * - R8
     - The linear current's shot noise exceeds the 1 mV stretch row.
     - moderate
     - None in the circuit. The noise bench reports log and linear
       detections apart.
     - ``noise``: 0.48, 0.39 and 0.60 mV for log detections, 0.92, 0.75
       and 1.12 mV for linear ones, so the stretch row misses at ff_hot.
       The kit's noise model gives the linear stack about 0.6 of full shot
       noise, which would give 1.4 to 1.6 mV.
   * - R9
     - CI runs over 30 minutes on two cores.
     - moderate
     - 60 core-minute budget, a timed frame bench, short detection runs.
     - CI prints each bench's CPU time.
   * - R10
     - Log swing at ff and -40 C is marginal.
     - moderate
     - None beyond the 0.6 uA floor.
     - ``logcurve`` record at ff_cold: swing 113 mV at the output,
       deviation 0.56 %, smallest step 1.0 mV. The row holds there.

Review of the first blocks
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The linear source was switched at its cascode gate, and its series
       stack dumped charge into the hold node, giving 744 mV of swing and
       14.7 % INL at tt.
     - serious
     - The linear current stays on and is steered between the hold node
       and a dump node.
     - ``linear`` from held values of eleven photons between 63.8 ns and
       1990 ns: INL 0.49, 0.15 and 0.52 %.
   * - R12
     - The hold-side dummy's overlap leaves a 7 to 9 mV pedestal that
       depends on the held level.
     - moderate
     - Switch of twice the dummy's width at the same length, so channel
       charge and overlap are both balanced.
     - ``logcurve`` ped_1_mv to ped_32_mv: 6.3 to 4.8, 1.5 to 3.6 and 7.7 to
       6.6 mV. The slope across the range remains for the model.
   * - R13
     - tac_bias left the ramp mirror gate undriven.
     - serious
     - tac_bias drives pbias from a diode of the step unit's size (0.52 uA a unit
       at tt), pcasc is gone.
     - ``frame`` (function_typical) with every bias from tac_bias.
   * - R14
     - The sequencer's SPICE check took over 30 minutes and read {vdd}
       inside .control.
     - serious
     - 0.1 ns step and KLU, the supply read as a vector, and the run moved
       to the records.
     - ``seq_check`` record, 1750 s of CPU at tt.
   * - R15
     - tac_ramp repeated one step's devices 32 times by hand.
     - minor
     - One step subcircuit placed 32 times.
     - ``frame`` and ``logcurve`` run the new netlist.
   * - R16
     - pretrack outlasted the shot by one clock.
     - minor
     - The pretrack output is the pre-track register gated by the ramp
       register, so it falls with the shot.
     - ``frame``: pretrack falls 0.54, 0.83 and 0.43 ns after the shot edge,
       and the check fails beyond 2 ns. ``logcurve`` holds a photon in the
       first step at every corner.

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - If the ramp current stops before the switch opens at 64 ns, the
       frozen log level collapses below step 32.
     - serious
     - Already ordered: ramp_en falls one clock after log_end, 2.2 ns
       later at tt, and the switch opens within 0.3 ns of log_end.
     - ``frame``: ramp_en falls 2.16, 2.19 and 2.16 ns after log_end.
       ``linear`` first_gap_mv: 16.8, 7.2 and 30.5 mV above log step 32.
   * - F2
     - Linear rows taken from the charging waveform miss the pedestal at
       the photon, which can put early linear detections below step 32.
     - serious
     - The linear rows come from held values of photons.
     - ``linear``.
   * - F3
     - At ss, -40 C, 1.62 V and low MIM the linear top runs the follower
       out of headroom.
     - serious
     - The native follower fits the crossing, with its output 0.39 V below
       vdd at the top of the range.
     - ``linear`` at ss_cold_caplow, kept as a record: swing 410 mV, INL
       0.14 %, output top 1.227 V at 1.62 V.

Review of the first whole circuit
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - Every ramp mirror sat in triode while ramp_en was low, and at the shot
       their channel charge pulled pbias down by 68 mV, recovering over
       about 90 ns, so held values fell within each late step.
     - serious
     - Each step's dump cascode conducts whenever its ramp cascode does not,
       so every unit flows at all times and no mirror drain moves at the
       shot. The supply power rises to 68.1 uW at tt.
     - ``logcurve`` bias_kick_mv, the largest change of pbias from 1 ns
       before the shot to 64 ns after it with every step on time: 0.028,
       0.022 and 0.030 mV, and at most 0.073 mV over the mismatch samples.
       step_sag_mv, photons 1.0 and 1.7 ns after the edge of steps 2, 16 and
       32: 0 at every corner. Both are held to 3 mV and 0.05 mV by
       ``python3 -m tac.bounds`` after the sign-off run.
   * - R18
     - The dumped linear current's steering node waited at the follower
       output, and the held value jumped 17 to 31 mV at 64 ns.
     - serious
     - The current is dumped into the log node and steered by a matched
       pair of cascodes. It feeds the hold node from the start of pre-track
       to the photon or stop, so log_end only opens the sample switch.
     - ``linear`` first_gap_mv: 0.069, 0.353 and 0.059 mV. join_fall_mv,
       the largest fall among photons at 63.5, 64.0, 64.5 and 65 ns: 0 at
       every corner (bound 0.05 mV, since the photon at 64.0 ns races
       log_end). Crossings in ``doc/range.rst``: 0.11 to 0.36 mV.
   * - R19
     - The linear swing had 5 % margin at ss, 105 C, 1.62 V with cap high,
       and the follower kept only 0.22 V at ff, 105 C, 1.62 V.
     - moderate
     - The linear stack went from thirteen to eleven units, sized on the
       extracted hold node (30.5, 34.0 and 27.1 fF in the noise bench).
     - ``linear`` record on the extracted core: 364 mV (21 % margin) at
       ss_hot_lowvdd, and 212 mV across the follower at the top of the range
       at ff_hot_lowvdd.
   * - R20
     - The floor at four times its ratio fails no row.
     - serious
     - The circuit faults are one ramp pair in stage 4 at four times its
       mirror width, and the linear reference stack miscounted at thirteen
       units instead of ten.
     - ``[[fault]]`` ramp_pair_width fails log_deviation, and
       linear_reference_count fails linear_swing. Both are caught in the
       sign-off run. ramp_pair_width was later replaced by the step slip of
       R25.
   * - R21
     - Moving the dump alone left 7 to 8 mV at the join, from the hold
       gate's own channel charge at log_end.
     - moderate
     - No gate in the linear path moves at log_end. At a photon the hold
       cascode turns off only after the sample switch has opened (three slow
       stages in tac_phase against two fast ones), and its overlap gives the
       same pedestal to log and linear photons.
     - R18's figures. doc/failures.rst keeps the two steering designs that
       failed on the way.
   * - R22
     - The CI budget did not hold the model, the flow, the analog
       configuration and the faults.
     - moderate
     - Every bench is timed. The repaired circuit runs faster (frame 168 s
       at tt against about 300 s), so no bench was shortened with an early
       operating point.
     - ``scripts/bench_times.py`` after the sign-off run of commit 03cc27e:
       2566 CPU-seconds for signoff/tac.toml with its two faults, 69 for
       signoff/tac_core.toml, 2635 in all, about 44 core-minutes against 100
       (8.5 minutes on 8 cores). With the model, the logic bench, the flow and the
       fourth fault, the run of commit 320edd5 took 3247 and 137, 3383 in
       all, about 56 core-minutes (14 minutes on 8 cores).
   * - R23
     - The model has no term for the step edge, which decides step 1 at
       ff_hot.
     - moderate
     - The model drives the log node with each unit's whole edge waveform,
       taken from one ramp unit turning on into a fixed node (the first unit
       with ramp_en at the shot, a middle one by its step line), takes the
       node capacitance from Im(Y)/w at the floor, and takes the droop and
       the pedestal at each corner.
     - ``model`` bench in the .ci/run of commit 320edd5, extracted tac_core:
       model_agreement 1.20, 1.32 and
       1.68 mV, error at step 1 +1.20, -0.27 and -0.25 mV. The ``model``
       record gives at most 1.58 mV at ff_cold and the four crossings. With
       the ramp_pair_width patch applied to a copy (run once outside CI at
       tt), the bench read that unit at 1.267 uA against 0.521 uA and the
       model still agreed within 1.20 mV.

Review of the signed-off converter
----------------------------------

The converter as signed off with tac_core drawn was run again with review
benches: held values of photons across the shot, the edges of steps 2, 16
and 32 and log_end, at the three corners and three crossings. Two findings
came out of it, and the plan for two columns added a third that the single
column must already meet. The figures in this table are from the sign-off
run of commit b742070 on a clean clone, with tac_core and tac_ramp both
extracted from their layouts and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - The turning-on unit's ramp cascode swings its gate over the whole
       supply across its drain overlap, so the held output of a photon just
       after a step edge fell up to 1.52 mV (ff_hot, step 16) below that of
       a photon 0.1 ns before it, and a later photon decoded as an earlier
       one.
     - moderate
     - Each unit carries a 0.42/0.15 pfet with both ends on the ramp and its
       gate on the unit's dump line, which rises as the ramp cascode's gate
       falls and puts the charge back. The dump inverter's pfet is 0.84/0.15,
       so the cancel lands in time on the drawn dump line. The step is as
       fast as before. doc/failures.rst keeps the sizes that fell short or
       overshot.
     - ``edges`` bench, run by ``make test`` with ``signoff sim`` at the
       three corners: edge_fall_mv, the largest fall of the held output with
       a later photon over photons 0.1 ns before to 1 ns after the edges of
       steps 2, 16 and 32 and 0.3 to 1.7 ns after the shot, 0.132, 0.171
       and 0 mV, held to 0.2 mV by ``python3 -m tac.bounds``. Before the
       repair the same bench gave 0.93 and 1.22 mV at tt and ff_hot
       (schematic). The ``edges`` record gives 0.219 mV at ss_cold_caplow,
       which is listed in signoff/pending.
   * - R25
     - A hold node with a 4.2 x 4.2 um capacitor, a seven-unit linear stack
       and a larger floor met the noise row, but was set aside because the
       planted ramp fault (one pair at four times its width) no longer failed
       log_deviation.
     - serious
     - That design is taken, with the floor as three whole cascoded units
       (a trial with one mirror at twice its width had not reproduced the
       recorded curve), and the linear stack sized on the extracted hold
       node at cap high. The planted ramp fault is now one stage's unit
       wired to the next stage's step line, so step 30 carries no unit and
       step 31 two.
     - ``noise`` (stretch): 0.77, 0.63 and 0.93 mV, met at every corner.
       log_deviation 1.16, 1.13 and 1.17 %, linear_swing 414.7, 359.7 and
       475.4 mV. The ``linear`` record at ss_hot_lowvdd, the lowest
       crossing, gives 348.5 mV. ``[[fault]]`` ramp_step_slip fails
       log_min_step (0.082, 0.908 and 0.056 mV, so it fails at tt and
       ff_hot). With the patch applied to a copy (run once
       outside CI at tt), the model bench reads stage 30's unit at 0 and
       stage 31's at 1.042 uA against 0.521 uA for the others, and stops,
       because the model takes every unit as a positive current.
   * - R26
     - A drawn ramp line of about 100 um adds 15 to 25 fF to the log node,
       which the budget of 95 fF with one column tracking did not count.
     - serious
     - The ramp line runs on met2 at minimum width with its shields 1 and
       2 um away, chosen from Magic's sky130A coefficients, and the floor is
       three units, which keeps the floor time constant under 3.5 ns at
       ff_hot. The drawn line and drops add 23 fF, and the 32 edge-cancelling
       pfets (R24) about 0.5 fF each.
     - ``logcurve`` on the extracted ramp and core prints the log node's
       Im(Y)/w at the floor: 109.2, 111.1 and 108.3 fF at the peak and
       104.6, 110.9 and 100.7 fF flat below 40 MHz, over the 95 fF budget
       and listed in signoff/pending. The floor time constant with the flat
       value is 2.9, 2.7 and 3.2 ns, under 3.5 ns.

Review of the plan for two columns, the readout and the modes
--------------------------------------------------------------

The pair's figures are from ``pair_log`` and ``frame_pair`` in
``signoff/tac_pair.toml`` with tac_ramp and both tac_core extracted, and the
readout's from ``hist`` and ``hist_flow`` in the same configuration, and the
modes' from ``frame`` in signoff/tac.toml, ``frame_pair``, ``logic`` and
``flow``, all in the .ci/run of commit 7f7cf45, with tac_ramp, tac_core and
tac_spad_fe extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - With the drawn ramp line two columns load the log node with 135 to
       145 fF, and the pair's deviation was to be measured only after column
       a had detected, its lightest case.
     - serious
     - The floor is three cascoded units, and ``pair_log`` measures column b
       with a missing (both holds on the node for the whole window) and with
       a detecting in step 1, printing the worse.
     - ``pair_log``: deviation 2.30, 2.46 and 2.31 %, smallest step 1.45,
       1.35 and 1.66 mV, and 3.80 % at ss_hot_lowvdd (crossing record). The
       node is 160, 171 and 155 fF with both columns tracking, over the
       140 fF budget and listed in signoff/pending as ``pair_log_node``.
   * - R27
     - A scan of 128 bins takes 5.12 us, and codes that arrive during it
       land in the old histogram or are cleared with it.
     - serious
     - No scan. Every update compares the bin's new count with the column's
       running peak (ties to the lower code), and the edge that counts the
       last frame presents the peaks and clears every bin.
     - ``hist``: histograms back to back at 2470 ns and 300 ns frames with
       frames = 1, 2 and 63, on the RTL and on the mapped netlist, with no
       failed check.
   * - R28
     - hit fell at the next start, before code_valid took the frame's code.
     - serious
     - hit is a register in the front end, clocked when the enable latch
       clears: high when a photon ended the frame, low after stop or rst_n,
       and held until the next frame ends.
     - ``frame_pair`` checks hit over each frame end, the next start and the
       ADC sample at every corner. ``spadfe_check`` checks it through
       power-up with rst_n low, photon and stop frames and a reset that
       clears it after a photon, at the corners and crossings. ``hist`` changes
       hit at each frame's end with code_valid one conversion later.
       ``frame_pair`` runs three short-range frames 300 ns apart, in which
       each column's hit holds after a detection through a miss and after a
       miss through a detection, with no failed check at any corner.
   * - R29
     - Calibration frames would count as misses.
     - serious
     - tac_seq, tac_top and tac_pair have mode[1:0] and cal[4:0]. In
       calibration (mode 10 and 11) the sequencer's fe_cal cuts the photon
       path into each front end's enable latch, and its hit register samples
       a constant high, so hit is set when the calibration stop drops det_en.
     - ``hist`` takes a calibration stream (one code, hit high, 63 frames) and
       expects a count of 63. ``frame`` and ``frame_pair`` run a calibration
       frame at stage 5 with photons before the stage, which must not drop
       det_en, and check hit through the next frame. ``spadfe_check`` adds
       calibration cycles ended by stop and by rst_n.
   * - R30
     - Gating only the bins leaves about 120 uW of readout clock.
     - serious
     - One dlclkp opened by code_valid passes the whole readout clock. Behind
       it one dlclkp a group of eight bins opens only for the group that
       takes the code, or for an occupied group at the last frame.
     - ``hist_flow``: 17.5 uW routed at tt with the bench's activity (VCD of
       the routed netlist), 67.4 uW with the first gate alone.
   * - R31
     - Column a's photon kicks the node that column b tracks.
     - moderate
     - The ramp-side dummy of the sample switch is 0.18 um long, which leaves
       a small net pull at a's photon against the faster settling that b
       sees once a's hold has left the node. A charge cancel alone cannot
       reach the bound (doc/failures.rst, "Crosstalk through the shared log
       node").
     - ``pair_log``: crosstalk 0.66, 0.64 and 0.44 mV, over the 0.5 mV bound,
       with the log node's step at b's photon 1.29, 2.78 and 1.35 mV. Listed
       in signoff/pending as ``pair_crosstalk``. ``frame_pair`` also prints
       late_crosstalk_mv, column a's step 2 value with b missing against b
       detecting in step 5 after it: -1.13, -0.89, -1.56 mV, listed with the same row.
   * - R32
     - At ff_hot the top of the transfer reaches code 189, close to a window
       that ends at 191.
     - moderate
     - The window is codes 80 to 207, placed on the model's span over every
       corner and crossing (codes 91 to 195) with the linear slope 3 sigma
       high at the top.
     - ``hist``: a target at 295 m at ff_hot with the slope 3 sigma high
       peaks at code 194, inside the window.
   * - R33
     - Short-range frames at 3.3 MHz would break the power row.
     - moderate
     - The power row is held in compressive frames, and the datasheet states
       each mode's power at its own frame rate.
     - ``frame`` prints short-range frames at 300 ns: 267.6 uW at tt, of
       which 215.7 uW is vddd, and a calibration frame at a stage over
       a 2470 ns period, 91.3 uW. ``frame_pair`` prints 137.8 uW a
       column for short-range frames.
   * - R34
     - A calibration count across the linear window needs the 500 MHz clock
       for 2 us.
     - moderate
     - Log-window points come from the stages: a register on the step clock
       rises on the edge that sets stage cal[4:0], from eight group
       registers that pick their stages one edge ahead. Linear points are
       mode 11, where only stop lowers det_en. No counter runs beyond the
       window.
     - ``flow``: slack 0.0434 ns at the slow corner and 0.1046 ns at the fast
       corner with the calibration logic routed. ``frame`` times the
       calibration frame: det_en falls 0.17, 0.26 and 0.13 ns after stage 5's line at
       tt, ss_cold and ff_hot, and ``frame_pair`` gives 0.24, 0.42 and 0.14 ns.
   * - R35
     - A shared plinc jumps at a's photon and moves b's hold cascode gate.
     - serious
     - Each column's tac_phase has its own plinc diode, fed from the nbias
       line.
     - ``pair_log``: b's photon at 500 ns with a 0.5, 1, 2 and 5 ns earlier
       moves b's held output by 0.15 mV at most at every corner.

Cases found in the built converter
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - An avalanche 1.5 ns before the shot keeps det_en low, and hit repeats
       the last frame.
     - serious
     - Only an avalanche's first few hundred picoseconds clear the latch, and
       the latch output clocks the hit register.
     - ``ambient`` and ``spadfe``, every corner.
   * - B2
     - With the kit cells extracted, power at tt exceeds 90 uW and the pair's
       first photon precedes det_en at ss_cold.
     - serious
     - Gated stage banks, count and calibration gates, a latch-free frame
       gate, a dfrtp_2 arm.
     - ``frame`` power, tt; ``frame_pair``, ss_cold.
   * - B3
     - As routed, with its wiring, the sequencer puts power at tt at 93.6 uW.
     - serious
     - Latch-free frame gate, shut at no cost; the power bench simulates the
       routed sequencer.
     - ``power`` at tt; the flow's pulse-width check.
