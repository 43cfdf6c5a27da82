Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
and the first blocks were reviewed again once they had run on the schematic.
Each finding below has a failing case, a fix and the bench or run that covers
it. Bench names refer to ``signoff/tac.toml`` and ``records/sweeps.toml``.
Where no run covers a finding yet, the row says so.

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
     - Follower that keeps its sink in saturation over the held range at
       ss_cold and ff_hot (see case F3 below).
     - ``follower`` record at four corners; ``linear`` at every corner.
   * - R2
     - stop clears log_end before det_en falls, so track pulses and joins
       the held linear top to the log node.
     - serious
     - log_end is set at 64 ns, by stop and by rst_n, and cleared only by
       the shot. rst_n also clears det_en.
     - ``frame``: no track pulse at stop and the miss frame keeps its top
       within 1 mV. The slowed stop path, the rst_n pulse at 1 us and the
       power-up with rst_n low are not run yet.
   * - R3
     - A flip-flop and the clock gate on the free 500 MHz clock push the
       total over 90 uW.
     - serious
     - One dlclkp on the free clock, start sets its enable asynchronously,
       a second gate clocks the shift register.
     - ``frame`` prints power_uw with vdda and vddd apart, and the free
       clock's own cost.
   * - R4
     - The log node carries 62 to 68 fF, and log_deviation fails at ff_hot.
     - serious
     - Switch 0.42/0.5 with half-size dummies, narrow cascode, node held to
       55 fF, If = Is = 0.6 uA.
     - ``logcurve`` prints cap_log_ff and the deviation with the photon
       0.3 ns earlier.
   * - R5
     - The previous frame's held value leaks into the first steps.
     - serious
     - Floor always on, 30 ns pre-track before the shot with the SPAD
       disarmed.
     - ``frame``: the same step-2 photon after a miss frame and after a
       detection frame agrees within 0.5 mV. ``logcurve`` prints
       history_mv for steps 1 to 4.
   * - R6
     - The linear current sized on 20 fF gives 265 to 300 mV on the real
       26 to 30 fF hold node.
     - serious
     - Current sized on the hold node at cap high with the dummy on.
     - ``linear`` prints the slope at both ends at every corner.
   * - R7
     - The log_end loop through the clock gate misses 2 ns at the slow
       corner.
     - serious
     - log_end is clocked from the gate output ahead of the tree, 2 ns
       budget from clock to step current.
     - ``frame`` prints clk_to_step0_ns and log_end_ns. The flow's slack
       rows are not built yet.
   * - R8
     - The linear current's shot noise exceeds the 1 mV stretch row.
     - moderate
     - None in the circuit. The noise bench reports log and linear
       detections apart.
     - ``noise``.
   * - R9
     - CI runs over 30 minutes on two cores.
     - moderate
     - 60 core-minute budget, a timed frame bench, short detection runs.
     - CI prints each bench's CPU time.
   * - R10
     - Log swing at ff and -40 C is marginal.
     - moderate
     - None beyond the 0.6 uA floor.
     - Crossing run of ``logcurve`` at ff_cold, not run yet.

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
     - ``linear`` from held values of photons between 64 ns and 2 us.
   * - R12
     - The hold-side dummy's overlap leaves a 7 to 9 mV pedestal that
       depends on the held level.
     - moderate
     - Switch and dummy overlap balanced.
     - ``logcurve`` prints the pedestal at steps 1, 16 and 32.
   * - R13
     - tac_bias left the ramp mirror gate undriven.
     - serious
     - tac_bias drives pbias at the 0.6 uA step unit, pcasc is gone.
     - ``frame`` (function_typical) with every bias from tac_bias.
   * - R14
     - The sequencer's SPICE check took over 30 minutes and read {vdd}
       inside .control.
     - serious
     - 0.1 ns step and KLU, the supply read as a vector, and the run moved
       to the records.
     - ``seq_check`` record.
   * - R15
     - tac_ramp repeated one step's devices 32 times by hand.
     - minor
     - One step subcircuit placed 32 times.
     - ``frame`` and ``logcurve`` run the new netlist.
   * - R16
     - pretrack outlasted the shot by one clock.
     - minor
     - pretrack falls with ramp_en, 1.4 ns after the shot edge at tt.
     - ``frame`` prints pretrack_fall_ns and fails beyond 2 ns.
       ``logcurve`` holds a photon in the first step.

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
     - ``frame`` prints ramp_off_ns. ``linear`` prints first_gap_mv, which
       must be positive.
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
     - Follower sized for that crossing.
     - ``linear`` run once at ss_cold_caplow.
