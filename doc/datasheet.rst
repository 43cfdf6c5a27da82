tutela-tac datasheet
====================

tutela-tac is a compressive time-to-amplitude converter for one SPAD column of
a flash-LiDAR receiver in SKY130. It turns the time from the laser shot to the
first photon into one held voltage for the column's 8-bit ADC. The voltage is
logarithmic in time of flight over the first 64 ns and linear from 64 ns to
2 us, so a near target is resolved to centimetres while the full scale reaches
300 m. One MIM hold capacitor carries the whole curve.

A stepped current ramp of 32 cascoded mirror units above an always-on floor
feeds a cascoded, diode-connected nfet_01v8 in subthreshold, whose gate is
therefore logarithmic in the ramp current and so in time. The gate is tracked
onto the hold capacitor by a long switch with half-size dummies. At the first
photon the switch opens and the capacitor keeps the value. If no photon comes
within 64 ns, the switch opens at log_end and a cascoded current of about
12 nA, which has fed the hold node since pre-track, goes on charging it alone
until the photon or stop. A native nfet_03v3_nvt source follower drives the
ADC input.

Block diagram
-------------

::

  spad_an        arm stop rst_n            clk rst_n start stop
     |            |   |    |                        |
  +-------------------------+  det_en   +-----------------------------+
  |      tac_spad_fe        |---------->|  tac_phase, tac_core        |
  | quench, recharge,       |           |  track and steering phases, |--- out ---> ADC input
  | enable latch            |     +---->|  sample switch, hold cap,   |
  +-------------------------+     |  +->|  linear TAC, follower       |
                                  |  |  |  (drawn)                    |
                                  |  |  +-----------------------------+
  +-------------------------+     |  |         ^ ramp (log node)
  |       tac_seq           |-log_end  |  +-----------------------------+
  | pre-track count, clock  |-pretrack-+  |  tac_ramp (drawn)           |
  | gates, shift register,  |--step[31:0]>|  floor, 32 cascoded pairs,  |
  | log_end, arm            |           |  log stage                  |
  +-------------------------+           +-----------------------------+
  +-------------------------+
  ibias --> tac_bias --> bias lines to tac_ramp, tac_core, tac_phase, tac_spad_fe

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Block
     - Contents
   * - tac_bias
     - mirrors of the 1 uA reference: ramp mirror gate, log cascode gate,
       linear reference stack, follower sink
   * - tac_ramp
     - floor of three units and 32 cascoded pfet_01v8 units, each flowing at
       all times and steered to the ramp or to a dump by one stage, with a
       pfet on the opposite phase that cancels its edge charge, and the
       cascoded log device whose gate is the ramp (drawn, 2982 um2)
   * - tac_core
     - sample switch with dummies, 4.2 x 4.2 um MIM hold capacitor, linear
       source of 7 series pfets with a matched steering pair, native follower
       with its sinks (drawn, 426 um2)
   * - tac_phase
     - track, trackb and the two steering gates from pretrack, det_en and
       log_end
   * - tac_spad_fe
     - passive quench, active recharge, enable latch that drops det_en at the
       first photon or at stop, hit register (drawn, 628 um2)
   * - tac_seq
     - SystemVerilog mapped to sky130_fd_sc_hd: pre-track counter, 32-stage
       thermometer shift register in four banks, a latch-free gate on the
       free clock that costs nothing while shut, latch-based clock gates
       behind it (one for the log window, and behind that one for each bank
       and one for the calibration registers), log_end and arm

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Pin
     - Direction
     - Function
   * - vdda
     - supply
     - analog blocks and front end
   * - vddd
     - supply
     - sequencer, at the same voltage as vdda
   * - vss
     - supply
     - common ground
   * - ibias
     - input
     - 1.0 uA bias reference into the pin
   * - clk
     - input
     - 500 MHz clock
   * - rst_n
     - input
     - asynchronous reset, low active, released between frames with start
       low
   * - start
     - input
     - opens a frame 15 clocks before the shot, one clock period wide and
       rising at most 0.4 ns after a rising clk edge
   * - stop
     - input
     - ends the linear window 2 us after the shot
   * - spad_an
     - inout
     - SPAD anode
   * - out
     - output
     - held voltage into the column ADC input (kit transmission gate and
       250 fF sampling capacitor)
   * - hit
     - output
     - high after a frame that a photon or a calibration stop ended, low
       after a miss or rst_n, registered when the enable latch clears and
       held until the next frame ends
   * - mode[1:0]
     - input
     - frame mode (see Modes), static during a frame
   * - cal[4:0]
     - input
     - calibration stage in mode 10, static during a frame

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Least
     - Typical
     - Greatest
   * - Supply, vdda and vddd
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 105 C
   * - Bias reference into ibias
     -
     - 1.0 uA
     -
   * - Clock
     -
     - 500 MHz
     -
   * - Frame period
     - 2470 ns
     -
     -

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
resistors and capacitors high) and ff_hot (ff, 1.98 V, 105 C, resistors and
capacitors low).

Frame timing
------------

The shot, time zero, is the 15th rising clock edge after start, and the laser
is fired on it.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Time
     - Event
   * - -30 ns
     - start opens the first clock gate. pretrack closes the sample switch
       and steers the linear current onto the hold node, which settles to
       the floor level of the log node.
   * - 0
     - arm raises det_en, log_end clears, ramp_en rises and stage 1 steers
       its unit from the dump to the log node. pretrack falls.
   * - 2(k-1) ns
     - stage k steers its unit to the log node, for k = 1 to 32.
   * - 64 ns
     - log_end rises and opens the switch if it is still tracking. The
       linear current now charges the hold node alone. ramp_en falls 2 ns
       later, the stages clear and the clock gates close.
   * - photon
     - det_en falls. In the log window the switch opens, and the linear
       current is steered to the log node once the switch is open.
   * - 2000 ns
     - stop lowers det_en if it is still high.
   * - 2000 to 2200 ns
     - the ADC input samples out.
   * - 2470 ns
     - next start (frame rate 400 kHz).

det_en rises one arm delay after the shot edge (the first row of the table in
Modes), and a photon before it is not detected. It rises 0.08 to 0.24 ns ahead
of stage 1's line at tt, ss_cold and ff_hot, so in the model's time, whose zero
is stage 1's line, the window is open from the start of step 1. A photon that
comes while the front end's arm set pulse still holds its enable latch drops
det_en at once, but the latch output that clocks the hit register falls only
when the pulse ends, so hit follows det_en later than it does for a later
photon. Column a's first photon in the pair's frame bench comes 0.27 ns after
det_en rises at ss_cold, and hit follows det_en by 0.967 ns, against the
bench's 1 ns (``frame_pair`` in the .ci/run of commit 8b82b00 on a clean
clone).

Only the first 0.36 to 0.82 ns of an avalanche can clear the enable latch,
which clears in 0.12 to 0.28 ns (``fe_pulse`` record, schematic, over the
corners and the excess bias). A SPAD that fired on an ambient photon
earlier than that before the shot is still held off at arm, so the frame
opens all the same and the first photon after the SPAD's recharge drops
det_en. An avalanche that begins less than that before arm can still clear
the latch at the shot, as a photon at the shot would, a case that was not
simulated. In the ``ambient``
bench (``signoff sim`` at commit ca8ef73, whole converter, core, ramp and front
end drawn) an ambient photon 1.5 ns before the shot and a return 20 ns after
it hold 0.56, 0.23 and 0.79 mV above the same return after a clean shot at tt,
ss_cold and ff_hot, below the smallest step between successive detections
(1.36 mV), and a frame with an ambient photon before the shot and no return
leaves hit low.

After power-up the linear current's bias lines charge from 0.1 uA. They are
within 0.02 mV of their final level 5 us after power-up (frame_reset record,
schematic), so the first start must come at least 5 us after power-up with
ibias flowing. A start while rst_n is low does nothing.

Modes
-----

The mode pins are read by the sequencer and must not change while a frame
runs. They may change once the previous frame's ramp_en has fallen and before
the next start. Between frames the sequencer is idle whatever the mode.

.. list-table::
   :header-rows: 1
   :widths: 10 18 72

   * - mode
     - Name
     - Frame
   * - 00
     - compressive
     - det_en falls at the photon or at stop, as in Frame timing.
   * - 01
     - short range
     - det_en also falls at log_end, so a miss holds the step-32 level and
       the linear current never charges the hold node. The next start may
       come 300 ns after the last.
   * - 10
     - calibration at a stage
     - The front end ignores its SPAD. det_en falls on the clock edge that
       sets stage cal[4:0], 2 cal ns after the shot, or at stop if that comes
       first.
   * - 11
     - calibration by stop
     - The front end ignores its SPAD, and only stop lowers det_en, at any
       time in the linear window.

In both calibration modes hit is set when the frame ends, so the readout
histograms the calibration codes, and 63 calibration frames at one time give
that time's most frequent code with a count of 63. The SPAD still fires on
ambient photons and is quenched and recharged as usual, but its comparator
output reaches neither the enable latch nor the hit register. At cal = 0 the
calibration stop comes 0.50, 0.76 and 0.36 ns after arm at tt, ss_cold and
ff_hot, so det_en opens for under a nanosecond, and out holds 750.6, 706.6 and
824.4 mV (``ambient`` in the .ci/run of commit 91f0afe on a clean clone). hit
is set all the same, because the hit register is clocked by the enable latch's
output, which the arm pulse raises in every frame (the same run, and
``spadfe`` at commit c6892d7 and its record at twelve crossings).

The front end's stop is made in the sequencer (fe_stop): the stop pin, log_end
in short range, and in calibration at a stage a register on its own clock
gate beside the banks' that rises on the edge that sets stage cal. That register takes the or of
eight group registers, each of which picks its four stages one edge ahead, so
no counter runs on the 500 MHz clock and the pick closes in one period at the
slow corner. fe_cal, mode[1] through a kit buffer, blinds the front ends.

Mode timing and power, from the ``frame`` and ``frame_pair`` benches in the .ci/run of commit 8b82b00 on a clean clone, with tac_ramp, tac_core, tac_spad_fe and the sequencer's kit cells extracted from their layouts and the sequencer as mapped:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - det_en rises after the shot edge, the window's start (ns)
     - 1.02
     - 1.52
     - 0.75
   * - stage 1 line after the shot edge (ns)
     - 1.09
     - 1.76
     - 0.84
   * - stage line to det_en, calibration at stage 5 (ns)
     - 0.22
     - 0.33
     - 0.09
   * - stop to det_en, calibration by stop (ns)
     - 0.44
     - 0.65
     - 0.31
   * - calibration by stop at 300 ns against the miss frame's line (mV)
     - 0.53
     - 0.14
     - 0.61
   * - log_end to det_en, short-range miss (ns)
     - 0.53
     - 0.89
     - 0.43
   * - short-range miss against the step-32 level (mV)
     - -0.67
     - -0.69
     - -1.02
   * - short-range detection against the compressive one (mV)
     - -0.02
     - -0.04
     - 0.12
   * - power, compressive, start to stop (uW)
     - 76.2
     - 64.6
     - 97.1
   * - power, compressive, 2470 ns frames (uW)
     - 70.6
     - 60.2
     - 89.7
   * - power, calibration at a stage, 2470 ns frames (uW)
     - 78.8
     - 66.6
     - 100.0
   * - power, short range, 300 ns frames (uW)
     - 258.1
     - 206.2
     - 336.6
   * - of which vddd (uW)
     - 206.4
     - 161.1
     - 272.3
   * - pair, short range, 300 ns frames, per column (uW)
     - 133.0
     - 106.8
     - 173.5

The power row of the specification is held in compressive frames. Short-range
frames cost more because the sequencer and the ramp run every 300 ns, and most
of the difference is vddd.

The sequencer's kit cells are simulated as Magic extracts them from the kit's
layouts. The table above takes the sequencer as yosys maps it. As the
OpenROAD flow routes it, with the cells that the flow adds and each routed
net's wiring (``power`` bench, in the same run), the compressive frame takes
80.60 uW at tt from start to stop: vdda 45.71 uW and vddd 34.89 uW, of which
0.15 uW is the free clock with every gate shut. The frame gate on the free
clock is a nor2b with no latch, so it costs nothing while shut. Alone at tt
the mapped sequencer takes 59.46 pJ from start to 90 ns after the shot
(``seq_energy`` record, schematic). An edge of the step clock reaches the copy
of stage 31, the bank that is filling and at most one more, and the
calibration registers only in calibration at a stage.

Transfer
--------

The held output at the ADC input is one rising curve of time of flight. In
the log segment a photon in step k holds the log node's level after k units,
so for a photon 1.7 ns after its step line's edge out follows a + b ln(t + t0)
within 1.2 % of its swing. A photon earlier in its step holds a level that is
still settling (Decode and range resolution). From 64 ns the
linear current raises the held level from the full-ramp value at a constant
slope until the photon or stop. The figures below are from the transistors
(``logcurve`` and ``linear`` benches, tac_core and tac_ramp extracted, in
the .ci/run of commit b742070 on a clean clone). The plot adds the model's
curve from the same run.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - held output, photon in step 1 (V)
     - 0.757
     - 0.710
     - 0.830
   * - held output, photon in step 32 (V)
     - 0.863
     - 0.802
     - 0.954
   * - log swing, 2 to 64 ns (mV)
     - 105.8
     - 91.5
     - 123.4
   * - log fit b (mV) and t0 (ns)
     - 50.9, 6.77
     - 44.3, 6.86
     - 61.3, 7.43
   * - deviation from the fit (% of the swing), photon 1.7 ns after its
       step line's edge
     - 1.16
     - 1.13
     - 1.17
   * - held output, photon at 1990 ns (V)
     - 1.277
     - 1.161
     - 1.429
   * - linear swing, 64 ns to 2 us (mV)
     - 414.7
     - 359.7
     - 475.4
   * - linear INL (% of the swing)
     - 0.10
     - 0.07
     - 0.17
   * - first linear value above step 32 (mV)
     - 0.17
     - 0.37
     - 0.21

The transfer moves with the corner by more than its own log swing, so every
die is decoded through its own transfer. Droop after the photon is below
1 mV over 2 us at 105 C.

.. image:: held_output.png

Specification
-------------

.. results table: scripts/results_table.py

Figures from the .ci/run of commit 8b82b00 on a clean clone, where all five sign-offs ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 16 8

   * - Row
     - Limit
     - Worst
     - Where
     - Simulated on
     - Status
   * - Deviation from a fitted a + b ln(t + t0), 2 to 64 ns, untrimmed, as a share of the log swing
     - at most 4 %
     - 1.156 %
     - tt
     - extracted core and ramp, other blocks schematic, photon 1.7 ns after its step line's edge
     - met
   * - Log swing from 2 to 64 ns
     - at least 70 mV
     - 91.53 mV
     - ss_cold
     - extracted core and ramp, other blocks schematic
     - met
   * - Smallest of the 31 steps between successive detections (monotonic transfer)
     - at least 0.5 mV
     - 1.357 mV
     - ss_cold
     - extracted core and ramp, other blocks schematic
     - met
   * - Smallest step in the fixed-seed mismatch run, every sample
     - at least 0.5 mV
     - 1.411 mV
     - tt sample 1
     - extracted core and ramp, other blocks schematic
     - met
   * - Linear segment swing, 64 ns to 2 us
     - at least 300 mV
     - 359.6 mV
     - ss_cold
     - extracted core and ramp, other blocks schematic
     - met
   * - Linear segment INL, as a share of its swing
     - at most 1 %
     - 0.1688 %
     - ff_hot
     - extracted core and ramp, other blocks schematic
     - met
   * - Held-output droop over 2 us at 105 C
     - at most 8 mV
     - 0.536 mV
     - ff_hot temp=105
     - extracted core and ramp, other blocks schematic
     - met
   * - Whole-circuit frames that fail a functional check, typical corner
     - at most 0
     - 0
     - tt
     - extracted core, ramp and front end, other blocks schematic
     - met
   * - Whole-circuit frames that fail a functional check, every corner
     - at most 0
     - 0
     - tt
     - extracted core, ramp and front end, other blocks schematic
     - met
   * - Supply power averaged over a 2 us frame with one detection
     - at most 90 uW
     - 76.2 uW
     - tt
     - extracted core, ramp and front end, sequencer as mapped, other blocks schematic
     - met
   * - Largest difference between the model's held voltage and the transistors', over all 32 steps
     - at most 3 mV
     - 1.905 mV
     - ss_cold
     - model against extracted core and ramp
     - met
   * - Failed checks of the sequencer bench (log_end timing, reset)
     - at most 0
     - 0
     - no corner
     - RTL and mapped gates, Icarus
     - met
   * - Outputs of the sequencer that are unknown after reset
     - at most 0
     - 0
     - no corner
     - RTL and mapped gates, Icarus
     - met
   * - Routing and DRC violations left by the sequencer's OpenROAD flow
     - at most 0
     - 0
     - routed layout
     - routed sequencer, OpenROAD
     - met
   * - Worst setup or hold slack of the routed sequencer at the slow corner
     - at least 0 ns
     - 0.0964 ns
     - ss, 1.60 V, -40 C Liberty
     - routed sequencer, OpenROAD
     - met
   * - Worst setup or hold slack of the routed sequencer at the fast corner
     - at least 0 ns
     - 0.1922 ns
     - ff, 1.95 V, 100 C Liberty
     - routed sequencer, OpenROAD
     - met
   * - Held-output noise, rms, as a .noise estimate
     - at most 1 mV
     - 1.328 mV
     - ff_hot
     - extracted core and ramp, other blocks schematic
     - missed (stretch)
   * - Model range resolution at 1 m
     - at most 0.35 m
     - 0.3005 m
     - tt
     - model
     - met (stretch)
   * - Supply power averaged over a 2 us frame with one detection at typical, the sequencer simulated as routed: the flow's cells, each extracted from the kit's layout, and each routed net's wiring
     - at most 90 uW
     - 80.6 uW
     - tt
     - extracted core, ramp and front end, sequencer as routed with its wiring, other blocks schematic
     - met
   * - Functional checks of the power bench's detection frame with the routed sequencer (det_en falls within 1 ns of the photon, log_end 64 ns after the shot, hit set)
     - at most 0
     - 0
     - tt
     - extracted core, ramp and front end, sequencer as routed with its wiring, other blocks schematic
     - met
   * - Whole-circuit frames that fail a functional check when the SPAD fires 1.5 ns before the shot (frame opens, the return 20 ns after the shot holds its level and sets hit, hit low after a frame with no return), and in calibration at stage 0 (hit set)
     - at most 0
     - 0
     - tt
     - extracted core, ramp and front end, other blocks schematic
     - met
   * - Held-output droop over 2 us at 105 C, with tac_core drawn and extracted
     - at most 8 mV
     - 0.538 mV
     - ff_hot temp=105
     - extracted core, other blocks schematic
     - met
   * - Smallest of the 31 steps between successive detections (monotonic transfer), with tac_ramp drawn and extracted
     - at least 0.5 mV
     - 1.346 mV
     - ss_cold
     - extracted ramp, other blocks schematic
     - met
   * - Front-end checks that fail (det_en set by arm, dropped by the first photon or by stop, recharge before the next photon), with tac_spad_fe drawn and extracted
     - at most 0
     - 0
     - tt
     - extracted front end
     - met
   * - Front-end checks that fail when the SPAD fires 1.5 ns before arm (frame opens, the return drops det_en and sets hit, hit low after a frame with no return), with tac_spad_fe drawn and extracted
     - at most 0
     - 0
     - tt
     - extracted front end
     - met

.. end of results table

Every locked row is met at tt, ss_cold and ff_hot. The resolution stretch
row is met and the noise stretch row is missed, listed in signoff/pending. The
held-output noise is largest at ff_hot, 1.33 mV, where the linear current's
noise over the 2 us window sets it on the 4.2 x 4.2 um hold capacitor. Of that
current noise, tac_bias's reference diode, ten-unit stack and plin diode on
the linear source's gate line give 1.08 mV alone, most of it flicker, and the
source itself the rest (``noise`` of ``signoff sim`` at commit 77e52ba).
Noise is a .noise estimate, because ngspice has no periodic noise analysis and
its devices are silent in transient. The bias block's part is read on plin and
carried to the hold node by the dc gain from plin, because on the hold node
itself the reference's noise also arrives through the ramp.

Transfer model
--------------

tac/model.py computes the held output from the circuit's equations, with every
parameter simulated by the ``model`` bench at the same corner. None comes from
the 32 held values that the model is compared with.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Term
     - Equation
     - Parameter from
   * - ramp current
     - I(t) = If + sum of Is,j s(t - tj) over the units on, with s a unit's
       share of its own current since its step line's edge
     - operating points of tac_ramp into a fixed node, one unit added at a
       time, and the transient of one unit turning on (the first unit with
       ramp_en at the shot, a middle unit by its step line)
   * - log stage
     - Vg(I), interpolated in ln I
     - DC sweep of tac_core's log node, 24 points a decade
   * - settling
     - C dVg/dt = I(t) - Id(Vg), with Id the inverse of Vg(I)
     - C from Im(Y)/w of the log node at the floor, 1 to 10 MHz
   * - sampling
     - the node is held at the photon plus a sampling delay
     - a detection on a node moving after a unit's step of current
   * - pedestal
     - held minus tracked, a constant and a slope in the level
     - detections at four settled levels
   * - follower
     - out(Vhold) with the ADC input load
     - DC sweep of the follower with the hold node forced
   * - droop
     - the hold node's leakage current over its capacitance
     - the forcing source's current in the same sweep, at the corner
   * - linear segment
     - Vhold = Vg(full ramp) + offset + S (t - 64 ns), S = Ilin / Chold
     - a linear run from the full-ramp level with a photon 200 ns after
       log_end, and the linear current from the same sweep
   * - noise
     - rms held output, log and linear detections apart
     - the ``noise`` deck's .noise estimate, run by the model bench
   * - decode
     - 8-bit quantiser of 7.7 mV on out, inverted through the transfer into
       time and range (c t / 2)
     - the transfer above, on a 5 ps grid in the log window and 0.2 ns after it

The model's parameters and its error at the three corners, from the ``model``
bench with tac_core and tac_ramp extracted from their layouts, in the .ci/run
of commit b742070 on a clean clone:

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - floor current If, each unit Is (uA)
     - 1.563, 0.521
     - 1.550, 0.517
     - 1.575, 0.525
   * - log law at the floor (mV a decade)
     - 98.9
     - 85.4
     - 113.4
   * - log node capacitance at the floor (fF)
     - 104.6
     - 110.9
     - 100.7
   * - equivalent delay of a unit's edge, first and later units (ps)
     - 543, 325
     - 923, 542
     - 381, 208
   * - sampling delay after the photon (ps)
     - 133
     - -359
     - 105
   * - pedestal at the floor level (mV)
     - 6.9
     - 6.1
     - 8.3
   * - hold node capacitance (fF)
     - 49.0
     - 55.4
     - 43.4
   * - linear slope on the hold node (mV/ns)
     - 0.246
     - 0.209
     - 0.285
   * - held-output noise, log and linear detections (mV rms, .noise
       estimate, ``noise`` at commit 77e52ba)
     - 0.40, 1.18
     - 0.30, 1.07
     - 0.50, 1.33
   * - largest error over the 32 steps (mV)
     - 0.75
     - 1.90
     - 0.77
   * - error at step 1 (mV)
     - +0.34
     - -0.85
     - +0.41

The same bench at ff_cold and at the four corner crossings of
``records/results/model.txt`` gives at most 1.73 mV. The equivalent delay is
that of an ideal step carrying the same charge as the edge, so it includes the
charge that the turning-on cascode gate pulls from the log node and the charge
that the cancelling pfet puts back. The sampling delay is the one that places a
detection on a moving node at its held level, pedestal removed, and it is
negative at ss_cold, where the held value lies below the level that the node
had at the photon. The model drives the node with the whole edge waveform,
not with these numbers.

.. image:: model_error.png

Decode and range resolution
---------------------------

The column ADC is modelled as an 8-bit quantiser with a 7.7 mV LSB on out,
code = floor(out / 7.7 mV), read after stop. The decode inverts a code
through the model's transfer at the die's corner into the span of times of
flight that give it, and returns the range c t / 2 at the middle of that span.
The resolution at a distance is the range width of the code that a target
there gives.

In the log segment each 2 ns step holds one settled level, and a photon early
in a step holds a level still settling towards it, so near targets get codes
a few decimetres wide. From about 10 m the transfer is the linear segment,
where one code is 4.6 to 6.2 m wide.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Distance
     - tt
     - ss_cold
     - ff_hot
   * - 0.5 m
     - 0.26 m
     - 0.30 m
     - 0.22 m
   * - 1 m
     - 0.30 m
     - 0.30 m
     - 0.27 m
   * - 3 m
     - 0.60 m
     - 0.64 m
     - 0.56 m
   * - 30 m
     - 5.3 m
     - 6.2 m
     - 4.6 m
   * - 100 m
     - 5.3 m
     - 6.2 m
     - 4.6 m
   * - codes used, first to last
     - 97 to 166
     - 91 to 150
     - 107 to 186

The figures are from the model (``model`` bench of the same run). The
resolution_1m row is the tt figure. A decode must use the transfer of its own
die, because the held output at 2 ns moves from 0.710 V at ss_cold to 0.830 V
at ff_hot.

.. image:: resolution.png

Calibration and decode from calibration codes
---------------------------------------------

Every die is decoded through its own measured transfer. The system records one
code at each of the 32 stage times and at a few linear times, each the most
frequent code of 63 calibration frames in the readout's histogram:

#. mode 10, cal = k, for k = 0 to 31. det_en falls on the edge of stage k,
   which stands for a photon at 2k ns plus the calibration lag in the model's
   time (the delay from a step line's edge to det_en falling, 0.24 ns in tac.model.CAL_STAGE_LAG, from ``frame_pair`` at tt). At
   k = 0 the stop comes with arm and out holds the floor level.
#. mode 11, with stop at 0.1, 0.3, 1.0 and 1.9 us after the shot. Two linear
   points fix the line, and the others show its bend.

tac.model.Decoder.from_calibration takes these times and codes and builds the
decode. The held output is taken at the middle of each code's LSB and runs
straight between the calibration points, in the log window from one stage to
the next and in the linear window through every linear point. The decode then
inverts codes into range as the simulated decode does. It fails on a missing
or extra stage point, fewer than two linear points, codes that fall with time,
a code outside 0 to 255 or a time outside the frame.

The model bench builds a die's calibration codes from the transfer at the
corner (noiseless, which the most frequent code of 63 frames stands for) and
compares the calibrated decode with the decode built from the simulated
parameters:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Distance
     - tt
     - ss_cold
     - ff_hot
   * - 0.5 m
     - +0.076 m of 0.261 m
     - -0.040 m of 0.304 m
     - -0.094 m of 0.221 m
   * - 1 m
     - +0.122 m of 0.301 m
     - -0.025 m of 0.303 m
     - +0.103 m of 0.271 m
   * - 3 m
     - +0.038 m of 0.606 m
     - +0.014 m of 0.644 m
     - +0.097 m of 0.561 m
   * - 10 m
     - -0.992 m of 4.852 m
     - -0.752 m of 4.424 m
     - -0.899 m of 4.587 m
   * - 30 m
     - -0.480 m of 5.276 m
     - -2.024 m of 6.206 m
     - -0.375 m of 4.617 m
   * - 100 m
     - +0.989 m of 5.306 m
     - -2.758 m of 6.206 m
     - +0.165 m of 4.617 m
   * - largest, in code widths
     - 0.41
     - 0.44
     - 0.43

The figures are from the model (``model`` bench in the .ci/run of commit 7f7cf45 on a clean clone, tac_ramp, tac_core and tac_spad_fe extracted). Each entry is the calibrated decode's
distance less the simulated one, of the code's width there.

The calibrated decode stays within half a code width at every listed
distance. Near 1 m the code edges sit just after the stage points, where the
straight interpolation puts them mid-step, and in the linear window each
calibration code is known only to half an LSB.

Two columns on one ramp
-----------------------

tac_pair (spice/tac_pair.spice) connects one tac_bias, one tac_ramp and one
tac_seq to two columns, each a tac_core, a tac_phase and a tac_spad_fe. Both
columns' sample switches sit on the one log node, so the columns hold the same
log curve with no mismatch between their ramps. Its pins are those of the
single converter with spad_an, out and hit doubled (spad_an_a and spad_an_b,
out_a and out_b, hit_a and hit_b). The pair's benches feed vdda and vddd
through 1 ohm each, so one column's avalanche and recharge reach the other
through the supply.

While both columns track, the log node carries both holds. When column a
detects, its hold leaves the node, so column b, which still tracks, settles
faster from then on. Its switch, dummies and dump cascode move charge on the
node as well. Each column's tac_phase makes its own steering level plinc
from the nbias line, so a's steering never moves b's hold cascode gate. The
ramp-side dummy of each sample switch is 0.18 um long against the switch's
0.25 um, which leaves a small net pull on the node at a's photon that offsets
most of b's faster settling. The crosstalk that remains is largest in steps 1
and 2, where the node settles slowest (doc/failures.rst, "Crosstalk through
the shared log node").

.. pair results table: scripts/results_table.py

Figures from the .ci/run of commit 8b82b00 on a clean clone, where all five sign-offs ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 16 8

   * - Row
     - Limit
     - Worst
     - Where
     - Simulated on
     - Status
   * - Frames of the pair that fail a functional check in either column, typical corner
     - at most 0
     - 0
     - tt
     - extracted ramp, both cores and both front ends, other blocks schematic
     - met
   * - Frames of the pair that fail a functional check in either column, every corner
     - at most 0
     - 0
     - tt
     - extracted ramp, both cores and both front ends, other blocks schematic
     - met
   * - Supply power of the pair averaged over a 2 us frame with one detection in each column, per column
     - at most 90 uW
     - 41.02 uW
     - tt
     - extracted ramp, both cores and both front ends, other blocks schematic
     - met
   * - Column b's deviation from a fitted a + b ln(t + t0), 2 to 64 ns, as a share of the log swing, the worse of column a missing and column a detecting in step 1
     - at most 4 %
     - 2.456 %
     - ss_cold
     - extracted ramp and both cores, other blocks schematic, photon 1.7 ns after its step line's edge
     - met
   * - Smallest of column b's 31 steps between successive detections, the worse of column a missing and column a detecting in step 1
     - at least 0.5 mV
     - 1.345 mV
     - ss_cold
     - extracted ramp and both cores, other blocks schematic
     - met
   * - Failed checks of the readout's bench against its reference model
     - at most 0
     - 0
     - no corner
     - RTL and mapped gates, Icarus
     - met
   * - Outputs of the readout that are unknown after reset
     - at most 0
     - 0
     - no corner
     - RTL and mapped gates, Icarus
     - met
   * - Routing and DRC violations left by the readout's OpenROAD flow
     - at most 0
     - 0
     - routed layout
     - routed readout, OpenROAD
     - met
   * - Worst setup or hold slack of the routed readout at the slow corner
     - at least 0 ns
     - 0.3058 ns
     - ss, 1.60 V, -40 C Liberty
     - routed readout, OpenROAD
     - met
   * - Worst setup or hold slack of the routed readout at the fast corner
     - at least 0 ns
     - 0.1641 ns
     - ff, 1.95 V, 100 C Liberty
     - routed readout, OpenROAD
     - met

.. end of pair results table

In that run the power row was the pair's energy over the whole 2470 ns period.
It is now the energy from start to stop, as for the single converter, which
gives 38.50 uW a column at tt (``signoff sim`` of ``frame_pair`` at commit
bca6258).

``pair_log`` measures column b's 32 detections with column a missing and with
a detecting in step 1 and prints the worse, and compares b's held output with
a detecting 0.5 to 5 ns earlier against a missing, with b in steps 1, 2, 16
and 32 and at 500 ns. ``frame_pair`` runs both columns with their SPAD
models and the sequencer on kit cells over a frame with a in step 1 and b at
500 ns, a miss frame and a frame with a in step 2 and b in step 5, and checks
each column as the frame bench checks the single converter, and hit through
the next frame. Figures from the ``signoff sim`` runs of commit 16a8040 (ramp
and cores extracted), at tt, ss_cold and ff_hot:

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - column b's deviation, worse case (pair_log.dev_pct)
     - 2.30 %
     - 2.46 %
     - 2.31 %
   * - crosstalk, largest change of b's held output (pair_log.crosstalk_mv),
       bound 0.5 mV, listed in signoff/pending
     - 0.66 mV
     - 0.64 mV
     - 0.44 mV
   * - log node's change at b's photon (pair_log.log_step_mv)
     - 1.29 mV
     - 2.78 mV
     - 1.35 mV
   * - b's held output at 500 ns, a 0.5 to 5 ns earlier
     - 0.15 mV
     - 0.14 mV
     - 0.14 mV
   * - log node with both columns tracking (pair_log.cap_log_ff), budget
       140 fF, listed in signoff/pending
     - 160 fF
     - 171 fF
     - 155 fF

Power is the pair's supply energy over the frame with one detection in each
column, averaged over the 2470 ns frame period and halved, with the free
clock's cost with every gate shut added (``frame_pair``). The ramp
generator, the bias block and the sequencer are shared, so a column takes
about half of the single converter's power. The readout adds 17.5 uW for
both columns.

The history check of ``frame_pair`` (column a in step 2 after a miss frame
against after a detection frame) is the tightest of its checks at ss_cold,
0.499 mV against 0.5 mV, because after a miss frame both holds return from the
linear top and the node is still 1.36 mV high at the shot. The single
converter leaves 0.03 mV in the same check.

Readout
-------

tac_hist (rtl/tac_hist.sv) histograms each column's codes over frames[5:0]
frames and presents the most frequent code of each. It is SystemVerilog
mapped to sky130_fd_sc_hd (1597 flip-flops and 38 clock gates) and runs on
its own readout clock, 25 MHz in the benches, so the 500 MHz clock never
reaches it.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - clk_rd
     - input
     - readout clock
   * - rst_n
     - input
     - asynchronous reset, low active, released between frames with start
       low
   * - frames[5:0]
     - input
     - frames a histogram, 1 to 63 (0 acts as 1)
   * - code_a[7:0], code_b[7:0]
     - input
     - each column's ADC code of the last frame
   * - hit_a, hit_b
     - input
     - the column's frame was a return (the column's hit output)
   * - code_valid
     - input
     - one clk_rd period wide, once a frame, after the ADC conversion
   * - peak_a[7:0], peak_b[7:0]
     - output
     - the code with the most hits in the last histogram, a tie going to the
       lower code, or 0 when no hit fell in the window
   * - count_a[5:0], count_b[5:0]
     - output
     - hits in the peak's bin
   * - peak_valid
     - output
     - one clk_rd period wide after each histogram

Each column has 128 bins of saturating 6-bit counts over codes 80 to 207. The
transfer model's codes span 91 to 195 over the three corners and the five
crossings, from the floor at ss_cold to 2 us at ff_hot with the linear current
3 sigma high, and the window is centred on that span. A hit outside the window
and a miss are not counted. The rising clk_rd edge that samples code_valid
high updates the bin and the running peak. On the edge that counts the last
frame the peaks and counts are presented, peak_valid rises for one period and
every bin is cleared, so the next code starts the next histogram and
histograms run back to back at any frame period. The readout clock passes one
dlclkp opened by code_valid (and by peak_valid for the one edge that drops
it), and behind it one dlclkp for each group of eight bins opens only for the
group that takes the code, or at the last frame for a group that holds a
count.

The testbench (benches/tac_hist_tb.sv, run by ``python3 -m tac.hist``)
checks every output in every clk_rd cycle against a reference model, on the
RTL and on the mapped netlist. Its code streams are made by the transfer model
at tt, ss_cold and ff_hot from the parameter files in tests/cases: targets at
1, 3, 10, 30 and 100 m detected in half the frames, ambient photons at
1 Mcps detected instead whenever one comes first, the model's noise and a
fixed seed, with histograms back to back at 2470 ns and 300 ns frames and
frames = 1, 2 and 63. Codes outside the window, misses, ties, a calibration
stream and a target at 295 m at ff_hot with the linear slope 3 sigma high
(peak at code 194) are added. The OpenROAD flow (flow/hist/run.sh) places and
routes it at 25 MHz with the slow and fast Liberty corners and a 5 % derate,
and gives the routed readout's power at tt with the testbench's activity,
read from a VCD of the routed netlist: 17.5 uW in the .ci/run of commit ebaa3e4 (flip-flops 2.3 uW, clock
3.6 uW, logic 11.6 uW). Every cell is padded by one site, so that the
detailed router reaches the pins of the small cells in a third of the time.

The decoded peak of each target's 63-frame histogram at 2470 ns frames, on the
mapped netlist, is within 0.16 m of the target at 1 and 3 m, and within 3 m
at 30 and 100 m, about half a linear code. At 10 m (66.7 ns) it is 1.3 to
1.9 m long at every corner, because that time falls in the code that spans
the join of the log and linear segments.

.. image:: range_error.png

Layout
------

tac_core is drawn by layout/tac_core.py with klayout.db: the sample switch
between its two dummies in one row, the 4.2 x 4.2 um MIM hold capacitor, the
linear source's seven pfets in two strips of one n-well row with the steering
pair, and the follower with its sinks, in 426 um2. LINEAR_UNITS at the top of
the script sets the number of stack units. The hold node is routed on met4
away from the step and clock lines. The ramp pin is the log node, which is
shared along the column, so its wiring inside the core is one met2 drop from
the steering pair and one met1 span along the switch row. make builds the GDS,
which is never committed. signoff/tac_core.toml runs the kit's KLayout DRC
deck and Magic's full rules (no error), LVS (match) and the droop bench on the
extracted core. Both drawn blocks' scripts take their boxes, contact and
via cuts, tap rows and rings from layout/draw.py, and each places its own
devices and wires.

.. image:: tac_core_layout.png

tac_ramp is drawn by layout/tac_ramp.py. The 32 step mirrors stand in one
row on a single poly pbias gate, with the three floor units at the log end and
a dummy mirror at each end of the row, so every unit sees the same
neighbours. Each unit's ramp and dump cascodes and its cancelling pfet
share one diffusion strip between its mirror and the ramp line, so
the ramp drops are short, and its nand gate and dump inverter sit on the far
side of the mirror. The step lines and ramp_en run beyond them, and the ramp
line runs the length of the row on met2
at minimum width between vss shields, 1 um away on the units' side and 2 um
on the other, to the log device and its cascode at the end. The spacing
comes from Magic's sky130A met2 coefficients (sidewall, area and fringe to
substrate), with which the line alone is about 8.5 fF per 100 um. The block is
2982 um2. signoff/tac_ramp.toml runs the same DRC and LVS and the ramp_steps
bench, the 32 detections with the extracted ramp and the other blocks as
schematics.

.. image:: tac_ramp_layout.png

tac_spad_fe is drawn by layout/tac_spad_fe.py in one row, 59.8 x 10.5 um
(628 um2), with the nfets below a wiring channel and the pfets above it. The
quench device, the recharge device and the anode's threshold inverter sit at
the left end, so the anode is about 2 um of li, and det_en and hit leave at
the right, 37 and 56 um away from it. Nets run on seven met2 tracks and two
li lanes through the channel, each placed in the script. signoff/tac_spad_fe.toml
runs the same DRC (no error) and LVS (91 devices, match) and the front end's
check bench on the extracted front end, whose wiring adds 107.3 fF. The check
bench feeds nbias from a bias diode of its own. There, drawn, the anode stays
above half of vex for 4.50, 4.75 and 4.52 ns after an avalanche at tt, ss_cold
and ff_hot, and it is recharged to within 2.7 mV of vss before the next
photon (``spadfe`` of ``signoff sim`` at commit c6892d7). In tac_top, whose
nbias is the shared ibias line, the anode stays above half of vex for 5.79,
5.95 and 5.92 ns (``ambient`` at commit ca8ef73).

.. image:: tac_spad_fe_layout.png
