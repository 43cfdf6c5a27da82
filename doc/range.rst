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
     - 0.522 to 0.629
     - 0.862 to 1.277
     - 0.627 and 1.335
     - 0.89 to 0.87
   * - ss_cold, 1.62 V, -40 C
     - 0.620 to 0.719
     - 0.801 to 1.161
     - 0.487 and 1.195
     - 0.89 to 0.87
   * - ff_hot, 1.98 V, 105 C
     - 0.423 to 0.542
     - 0.953 to 1.429
     - 0.800 and 1.507
     - 0.89 to 0.86
   * - ff_cold, 1.98 V, -40 C
     - 0.550 to 0.648
     - not run
     - 0.577 and 1.299
     - 0.90
   * - ss_cold with low MIM
     - as ss_cold
     - 0.803 to 1.259
     - as ss_cold
     - 0.87 at the top

The log node columns come from the ``sweep_log`` record, a DC sweep of the
16/0.15 log device through a cascode with 1.8 uA forced for the floor and
21 uA for the full ramp. Both lie above the currents that flow, 1.56 uA at the
floor and 18.2 uA at full ramp at tt (three and 35 units of 0.521 uA, the
model table in doc/datasheet.rst). The held output comes from the ``linear`` bench in the
sign-off run of commit b742070, whose first photon lies in log step 32 and
whose last lies at 1990 ns, and for the low MIM from the ``linear`` record at
that crossing. The follower columns come from the
``follower`` record, a DC sweep of the follower of tac_core with its two
reference sinks.

The native nfet_03v3_nvt follower sits above its input, so its output stays
clear of ground at the ff_hot floor. At the top of the range at ss_cold with a
low MIM the output is 1.26 V, which leaves the follower 0.36 V from drain to
source at 1.62 V. Its gain is held near 0.89 by the body effect of a device
whose body is the substrate, and the linear current is sized for that gain.

Corner crossings
----------------

Each block's shortest bench was run once outside CI at the crossings of the
specification's ranges that the signoff corners leave out: slow and hot at
1.62 V with high-value passives, fast and hot at 1.62 V with low-value and
with high-value passives, slow and cold with low-value passives, and fast and
cold. Every result is in records/results, made by ``make records``. The
``logcurve``, ``edges``, ``noise``, ``linear`` and ``model`` records simulate
tac_core and tac_ramp as drawn and extracted, with the other blocks as
schematics, and were run on the design as it stands. ``spadfe_check``,
``pair_log`` simulates the pair on the same drawn ramp and cores, and
``spadfe_check`` was run again once the front end gained its hit register,
and with the front end drawn once its photon path was cut to an avalanche's
leading edge. The ``noise`` record was run again when the estimate took in the
bias block's noise on the linear current.
``seq_window`` and ``frame_reset`` were run on earlier states of the analog
blocks (``frame_reset`` before the linear stack went from thirteen to eleven
units and then to seven) and were not run again, because the front end and
the sequencer did not change. One case missed a bound that holds at the three
corners: the edges bench's largest fall
at ss_cold_caplow is 0.219 mV against the 0.2 mV bound that holds at the three
corners. It is listed in signoff/pending. The pair's crosstalk misses its
0.5 mV bound at the corners as well as at the crossings, and is listed.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Result
   * - ``logcurve`` (bias, ramp, core)
     - ff_cold, ss_cold_caplow, ss_hot_lowvdd, ff_hot_lowvdd,
       ff_hot_lowvdd_caphigh
     - deviation 1.18, 0.93, 2.27, 1.27 and 1.63 %, swing 102, 91, 114,
       122 and 122 mV, smallest step 1.36, 1.35, 1.54, 1.79 and 1.80 mV
   * - ``edges`` (bias, ramp, core)
     - the same five
     - largest fall with a later photon 0.095, 0.219, 0.175, 0.016 and 0 mV,
       over the 0.2 mV bound at ss_cold_caplow (listed in signoff/pending)
   * - ``noise`` (bias, ramp, core)
     - the same five
     - held-output noise 1.40, 1.34, 1.00, 1.29 and 1.04 mV (.noise
       estimate with tac_bias's noise on the linear source's gate line, run
       again at commit 77e52ba), over the 1 mV stretch row as at the corners
   * - ``linear`` (core)
     - ss_cold_caplow, ss_hot_lowvdd, ff_hot_lowvdd, ff_hot_lowvdd_caphigh
     - swing 456, 349, 452 and 359 mV, INL 0.15, 0.19, 0.49 and 0.32 %,
       first gap 0.39, 0.25, 0.21 and 0.21 mV, follower drain to source at
       the top 361, 398, 236 and 330 mV
   * - ``model`` (bias, ramp, core)
     - ff_cold and the four crossings
     - largest error against the transistors 0.61, 1.73, 0.77, 0.86 and
       0.69 mV
   * - ``spadfe_check`` (front end)
     - ss_cold, ff_cold, ss_cold_caplow, ss_hot_lowvdd, ff_hot_lowvdd,
       ff_hot_lowvdd_caphigh
     - no state error, hit right through every frame end, photon to det_en
       0.25 to 0.35 ns
   * - ``spadfe_check`` (front end drawn, records/frame_drawn.toml)
     - ff_cold, the four crossings, 1.62 V at 105 C for tt, 1.98 V at -40 C
       for tt and ss, sf and fs at 1.8 V and 27 C, ss_cold with vex 1.3 V and
       ff_hot with vex 1.7 V
     - no failed check, with the SPAD firing 1.5 ns before arm and with
       calibration at stage 0 (records/results/spadfe_drawn.txt, run once the
       photon path was cut to an avalanche's leading edge), hold-off 4.08 to
       5.00 ns
   * - ``pair_log`` (bias, ramp, two cores)
     - ff_cold and the four crossings
     - column b's deviation 2.30, 1.87, 3.80, 2.50 and 3.06 %, smallest step
       1.16, 1.34, 1.51, 1.70 and 1.71 mV, crosstalk 0.62, 0.71, 0.70, 0.49
       and 0.58 mV (bound 0.5 mV, listed), log node 152, 147, 174, 153 and
       175 fF with both columns tracking
   * - ``seq_window`` (sequencer with the ramp_en load)
     - ss_cold, ff_cold, ff_hot_lowvdd, ss_hot_lowvdd
     - log_end 64.4 to 64.9 ns after the shot edge, ramp_en off 2.2 to 2.3 ns
       after it, stages clear
   * - ``frame_reset`` (whole converter)
     - tt, ss_cold, ff_hot
     - no error, the linear bias within 0.014 mV of its end level 5 us after
       power-up

The lowest linear swing is at ss_hot_lowvdd, 349 mV, 16 % over the 300 mV
limit and over the 330 mV that the linear current was sized for, and the
follower is tightest at ff_hot_lowvdd, with 236 mV from drain to source at
the top of the range. The log deviation is highest at ss_hot_lowvdd (2.27 %,
2.60 % with every photon 0.3 ns earlier), where the first steps settle
slowest.
The pair's column b deviates most at ss_hot_lowvdd as well, 3.80 % against the
4 % row, with both holds on the node for the whole window.
