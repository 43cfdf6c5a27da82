Voltage range
=============

The held range is set by the log device's gate voltage at the floor and at
full ramp, by the linear swing above it, and by the follower's shift. The held output is
from the extracted tac_core, the other columns from the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Log node, floor to full ramp (V)
     - Held output, log step 32 to linear top (V)
     - Follower output at 0.4 and 1.2 V in (V)
     - Follower gain, 0.4 to 1.2 V in
   * - tt, 1.8 V, 27 C
     - 0.482 to 0.626
     - 0.863 to 1.296
     - 0.627 and 1.335
     - 0.89 to 0.87
   * - ss_cold, 1.62 V, -40 C
     - 0.585 to 0.716
     - 0.802 to 1.179
     - 0.487 and 1.195
     - 0.89 to 0.87
   * - ff_hot, 1.98 V, 105 C
     - 0.379 to 0.538
     - 0.953 to 1.447
     - 0.800 and 1.507
     - 0.89 to 0.86
   * - ff_cold, 1.98 V, -40 C
     - 0.513 to 0.645
     - not run
     - 0.577 and 1.299
     - 0.90
   * - ss_cold with low MIM
     - as ss_cold
     - 0.816 to 1.287
     - as ss_cold
     - 0.87 at the top

The log node columns come from the ``sweep_log`` record, a DC sweep of the
16/0.15 log device through a cascode at the floor (0.6 uA) and at full ramp
(19.8 uA). The held output comes from the ``linear`` bench in the sign-off run of commit
03cc27e, whose first photon lies in log step 32 and whose last lies at
1990 ns, and for the low MIM from the same bench run once at that crossing on
the core as first drawn. The follower columns come from the
``follower`` record, a DC sweep of the follower of tac_core with its two
reference sinks.

The native nfet_03v3_nvt follower sits above its input, so its output stays
clear of ground at the ff_hot floor. At the top of the range at ss_cold with a
low MIM the output is 1.29 V, which leaves the follower 0.33 V from drain to
source at 1.62 V. Its gain is held near 0.89 by the body effect of a device
whose body is the substrate, and the linear current is sized for that gain.

Corner crossings
----------------

Each block's shortest bench was run once outside CI at the crossings of the
specification's ranges that the signoff corners leave out: slow and hot at
1.62 V with high-value passives, fast and hot at 1.62 V with low-value and
with high-value passives, slow and cold with low-value passives, and fast and
cold. Every result is in records/results, made by ``make records``. The
``linear`` and ``logcurve`` records simulate tac_core as first drawn and
extracted, before the hold wiring was moved off track and trackb, with the
other blocks as schematics, and ``frame_reset`` ran before the linear stack
went from thirteen to eleven units. Nothing failed, so no crossing became a
row.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Result
   * - ``logcurve`` (bias, ramp, core)
     - ff_cold, ss_cold_caplow, ss_hot_lowvdd, ff_hot_lowvdd,
       ff_hot_lowvdd_caphigh
     - deviation 0.93, 1.35, 3.22, 1.50 and 1.80 %, swing 134, 116, 155,
       159 and 160 mV, smallest step 1.39, 1.41, 1.66, 1.91 and 1.92 mV
   * - ``linear`` (core)
     - ss_cold_caplow, ss_hot_lowvdd, ff_hot_lowvdd, ff_hot_lowvdd_caphigh
     - swing 471, 364, 465 and 376 mV, INL 0.21, 0.19, 0.57 and 0.36 %,
       first gap 0.36, 0.15, 0.11 and 0.12 mV, follower drain to source at
       the top 333, 374, 212 and 305 mV
   * - ``spadfe_check`` (front end)
     - ss_cold, ff_cold, ss_cold_caplow, ss_hot_lowvdd, ff_hot_lowvdd,
       ff_hot_lowvdd_caphigh
     - no state error, photon to det_en 0.25 to 0.35 ns
   * - ``seq_window`` (sequencer with the ramp_en load)
     - ss_cold, ff_cold, ff_hot_lowvdd, ss_hot_lowvdd
     - log_end 64.4 to 64.9 ns after the shot edge, ramp_en off 2.2 to 2.3 ns
       after it, stages clear
   * - ``frame_reset`` (whole converter)
     - tt, ss_cold, ff_hot
     - no error, the linear bias within 0.014 mV of its end level 5 us after
       power-up

The lowest linear swing is at ss_hot_lowvdd, 21 % over the 300 mV limit, and
the follower is tightest at ff_hot_lowvdd, with 212 mV from drain to source at
the top of the range. The log deviation is highest at ss_hot_lowvdd (3.22 %,
3.92 % with every photon 0.3 ns earlier), where the first steps settle
slowest.
