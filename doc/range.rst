Voltage range
=============

The held range is set by the log device's gate voltage at the floor and at
full ramp, by the linear swing above it, and by the follower's shift. Every
figure below is from the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Log node, floor to full ramp (V)
     - Held output, log step 32 to linear top (V)
     - Follower output at 0.4 and 1.2 V in (V)
     - Follower gain, 0.4 to 1.2 V in
   * - tt, 1.8 V, 27 C
     - 0.482 to 0.626
     - 0.880 to 1.268
     - 0.627 and 1.335
     - 0.89 to 0.87
   * - ss_cold, 1.62 V, -40 C
     - 0.585 to 0.716
     - 0.808 to 1.140
     - 0.487 and 1.195
     - 0.89 to 0.87
   * - ff_hot, 1.98 V, 105 C
     - 0.379 to 0.538
     - 0.988 to 1.452
     - 0.800 and 1.507
     - 0.89 to 0.86
   * - ff_cold, 1.98 V, -40 C
     - 0.513 to 0.645
     - not run
     - 0.577 and 1.299
     - 0.90
   * - ss_cold with low MIM
     - as ss_cold
     - 0.808 to 1.227
     - as ss_cold
     - 0.87 at the top

The log node columns come from the ``sweep_log`` record, a DC sweep of the
16/0.15 log device through a cascode at the floor (0.6 uA) and at full ramp
(19.8 uA). The held output comes from the ``linear`` bench, whose first photon
lies in log step 32 and whose last lies at 1990 ns, and for the low MIM from
the same bench run once at that crossing. The follower columns come from the
``follower`` record, a DC sweep of the follower of tac_core with its two
reference sinks.

The native nfet_03v3_nvt follower sits above its input, so its output stays
clear of ground at the ff_hot floor. At the top of the range at ss_cold with a
low MIM the output is 1.23 V, which leaves the follower 0.39 V from drain to
source at 1.62 V. Its gain is held near 0.89 by the body effect of a device
whose body is the substrate, and the linear current is sized for that gain.

Corner crossings
----------------

Each block's shortest bench was run once outside CI at the crossings of the
specification's ranges that the signoff corners leave out. Every result is in
records/results, made by ``make records``, and every figure is from the
schematic. Nothing failed, so no crossing became a row.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Result
   * - ``logcurve`` (bias, ramp, core)
     - ff_cold, ss_cold with low MIM, ff_hot at 1.62 V
     - deviation 0.56, 1.71 and 1.17 %, swing 113, 107 and 150 mV, smallest
       step 1.00, 1.07 and 1.48 mV
   * - ``linear`` (core)
     - ss_cold with low MIM
     - swing 410 mV, INL 0.14 %, first linear value 8.9 mV above step 32
   * - ``spadfe_check`` (front end)
     - ss_cold, ff_cold, ss_cold with low MIM, ff_hot at 1.62 V
     - no state error, photon to det_en 0.25 to 0.35 ns
   * - ``seq_window`` (sequencer with the ramp_en load)
     - ss_cold, ff_cold, ff_hot at 1.62 V
     - log_end 64.4 to 64.9 ns after the shot edge, ramp_en off 2.2 ns
       after it, stages clear

The fast process with high-value passives was not run, because the records
configuration has no such corner. It stays listed in ``signoff/pending``.
