# tutela-tac

tutela-tac is a compressive time-to-amplitude converter for one SPAD column of a
flash-LiDAR receiver in SKY130. It turns the time from the laser shot to the
first photon into one held voltage, logarithmic in time over the first 64 ns and
linear from 64 ns to 2 us, on a single hold capacitor. It runs from 1.62 to
1.98 V over -40 to 105 C, from a 1 uA bias reference and a 500 MHz clock.

- Stepped current ramp of 32 cascoded mirror pairs of 0.52 uA above an
  always-on floor of three such units (1.56 uA at tt), clocked through a gated thermometer shift register. Every pair flows
  at all times and is steered to the ramp or to a dump, so the mirror bias
  does not move at the shot
- Each pair carries a pfet on the ramp, driven on the opposite phase, that
  cancels the charge of its cascode's gate edge, so a later photon across a
  step edge holds at most 0.2 mV below an earlier one
- Subthreshold log stage in the ramp generator, sampled onto a 35 fF MIM
  capacitor by a long switch with half-size dummies
- Cascoded linear current steered by a matched cascode pair onto the same
  capacitor from pre-track to the photon, so one node carries the whole curve
  and nothing in the linear path moves at 64 ns
- SPAD front end with passive quench, active recharge and an enable latch
- Sequencer in SystemVerilog, mapped to sky130_fd_sc_hd

```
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
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdda | supply | analog blocks and front end, 1.62 to 1.98 V |
| vddd | supply | sequencer, at the same voltage as vdda |
| vss | supply | common ground |
| ibias | input | 1.0 uA bias reference into the pin |
| clk | input | 500 MHz clock |
| rst_n | input | asynchronous reset, low active |
| start | input | one clock period wide, opens a frame 15 clocks before the shot |
| stop | input | ends the linear window 2 us after the shot |
| spad_an | inout | SPAD anode |
| out | output | held voltage, drives the column ADC input |
| hit | output | high after a frame that a photon or a calibration stop ended, low after a miss or reset, held until the next frame ends |
| mode[1:0] | input | 00 compressive, 01 short range, 10 calibration at stage cal, 11 calibration by stop, static during a frame |
| cal[4:0] | input | calibration stage in mode 10, static during a frame |

## Results

Every figure is from the `.ci/run` of commit 8b82b00 on a clean clone (signoff
1.6c, corners tt, ss_cold and ff_hot of the specification), where
signoff/tac.toml, signoff/tac_core.toml, signoff/tac_ramp.toml,
signoff/tac_spad_fe.toml and signoff/tac_pair.toml all end SIGNOFF PASS.
tac_core, tac_ramp and tac_spad_fe are simulated as extracted from their
layouts (capacitance only), and every other block as kit transistors from its
schematic, with the sequencer as sky130_fd_sc_hd cells, each extracted by
Magic from the kit's own layout (capacitance only). The frame benches take the
sequencer as yosys maps it; the power bench takes it as the OpenROAD flow
routes it, with the cells the flow adds and each routed net's wiring from
OpenRCX at the kit's nominal rules, for the power_routed row of
signoff/tac.toml.
signoff prints such rows as met on the schematic, because not every block is
drawn. Power is the supply energy of one detection frame from start to stop
(2030 ns), divided by that time, with the free-running clock's cost with every
gate shut (0.15 uW as routed) measured and added where the bench stops its
clock.
doc/datasheet.rst has the same table with the transfer, the model and the
decode.

<!-- results table: scripts/results_table.py -->

Figures from the .ci/run of commit 8b82b00 on a clean clone, where all five sign-offs ended SIGNOFF PASS.

| Row | Limit | Worst | Where | Simulated on | Status |
|---|---|---|---|---|---|
| Deviation from a fitted a + b ln(t + t0), 2 to 64 ns, untrimmed, as a share of the log swing | at most 4 % | 1.156 % | tt | extracted core and ramp, other blocks schematic, photon 1.7 ns after its step line's edge | met |
| Log swing from 2 to 64 ns | at least 70 mV | 91.53 mV | ss_cold | extracted core and ramp, other blocks schematic | met |
| Smallest of the 31 steps between successive detections (monotonic transfer) | at least 0.5 mV | 1.357 mV | ss_cold | extracted core and ramp, other blocks schematic | met |
| Smallest step in the fixed-seed mismatch run, every sample | at least 0.5 mV | 1.411 mV | tt sample 1 | extracted core and ramp, other blocks schematic | met |
| Linear segment swing, 64 ns to 2 us | at least 300 mV | 359.6 mV | ss_cold | extracted core and ramp, other blocks schematic | met |
| Linear segment INL, as a share of its swing | at most 1 % | 0.1688 % | ff_hot | extracted core and ramp, other blocks schematic | met |
| Held-output droop over 2 us at 105 C | at most 8 mV | 0.536 mV | ff_hot temp=105 | extracted core and ramp, other blocks schematic | met |
| Whole-circuit frames that fail a functional check, typical corner | at most 0 | 0 | tt | extracted core, ramp and front end, other blocks schematic | met |
| Whole-circuit frames that fail a functional check, every corner | at most 0 | 0 | tt | extracted core, ramp and front end, other blocks schematic | met |
| Supply power averaged over a 2 us frame with one detection | at most 90 uW | 76.2 uW | tt | extracted core, ramp and front end, sequencer as mapped, other blocks schematic | met |
| Largest difference between the model's held voltage and the transistors', over all 32 steps | at most 3 mV | 1.905 mV | ss_cold | model against extracted core and ramp | met |
| Failed checks of the sequencer bench (log_end timing, reset) | at most 0 | 0 | no corner | RTL and mapped gates, Icarus | met |
| Outputs of the sequencer that are unknown after reset | at most 0 | 0 | no corner | RTL and mapped gates, Icarus | met |
| Routing and DRC violations left by the sequencer's OpenROAD flow | at most 0 | 0 | routed layout | routed sequencer, OpenROAD | met |
| Worst setup or hold slack of the routed sequencer at the slow corner | at least 0 ns | 0.0964 ns | ss, 1.60 V, -40 C Liberty | routed sequencer, OpenROAD | met |
| Worst setup or hold slack of the routed sequencer at the fast corner | at least 0 ns | 0.1922 ns | ff, 1.95 V, 100 C Liberty | routed sequencer, OpenROAD | met |
| Held-output noise, rms, as a .noise estimate | at most 1 mV | 1.328 mV | ff_hot | extracted core and ramp, other blocks schematic | missed (stretch) |
| Model range resolution at 1 m | at most 0.35 m | 0.3005 m | tt | model | met (stretch) |
| Supply power averaged over a 2 us frame with one detection at typical, the sequencer simulated as routed: the flow's cells, each extracted from the kit's layout, and each routed net's wiring | at most 90 uW | 80.6 uW | tt | extracted core, ramp and front end, sequencer as routed with its wiring, other blocks schematic | met |
| Functional checks of the power bench's detection frame with the routed sequencer (det_en falls within 1 ns of the photon, log_end 64 ns after the shot, hit set) | at most 0 | 0 | tt | extracted core, ramp and front end, sequencer as routed with its wiring, other blocks schematic | met |
| Whole-circuit frames that fail a functional check when the SPAD fires 1.5 ns before the shot (frame opens, the return 20 ns after the shot holds its level and sets hit, hit low after a frame with no return), and in calibration at stage 0 (hit set) | at most 0 | 0 | tt | extracted core, ramp and front end, other blocks schematic | met |
| Held-output droop over 2 us at 105 C, with tac_core drawn and extracted | at most 8 mV | 0.538 mV | ff_hot temp=105 | extracted core, other blocks schematic | met |
| Smallest of the 31 steps between successive detections (monotonic transfer), with tac_ramp drawn and extracted | at least 0.5 mV | 1.346 mV | ss_cold | extracted ramp, other blocks schematic | met |
| Front-end checks that fail (det_en set by arm, dropped by the first photon or by stop, recharge before the next photon), with tac_spad_fe drawn and extracted | at most 0 | 0 | tt | extracted front end | met |
| Front-end checks that fail when the SPAD fires 1.5 ns before arm (frame opens, the return drops det_en and sets hit, hit low after a frame with no return), with tac_spad_fe drawn and extracted | at most 0 | 0 | tt | extracted front end | met |

<!-- end of results table -->

The drawn core and ramp generator pass the kit's KLayout DRC deck and Magic's
full rules with no error and match their schematics in LVS
(signoff/tac_core.toml and signoff/tac_ramp.toml, SIGNOFF PASS). The four
planted faults (stage 30's unit drawn on stage 31's step line, the linear
reference stack miscounted, a dummy's gate on the switch phase in the core's
layout, and the shift register's clock gate ignoring log_end) are caught. The
same run gives these bench figures, which the design review bounds and
`python3 -m tac.bounds` checks:

| Figure | Bound | Worst | Where |
|---|---|---|---|
| Ramp bias change from the shot to 64 ns (logcurve.bias_kick_mv) | at most 3 mV | 0.836 mV | ff_hot |
| Fall of a held value within a step (logcurve.step_sag_mv) | at most 0.05 mV | 0 | every corner and sample |
| First linear value above log step 32 (linear.first_gap_mv) | 0 to 3.85 mV | 0.171 mV | tt |
| Fall among photons at 63.5 to 65 ns (linear.join_fall_mv) | at most 0.05 mV | 0 | every corner |
| Fall of the held output with a later photon across a step edge or the shot (edges.edge_fall_mv) | at most 0.2 mV | 0.171 mV | ss_cold |

![tac_core as drawn](doc/tac_core_layout.png)

![tac_ramp as drawn](doc/tac_ramp_layout.png)

## Two columns on one ramp

tac_pair is two columns on one ramp generator, with the histogramming
readout tac_hist after their ADCs. Both columns' sample switches sit on the
one log node, so both hold the same log curve, and the ramp's 18 uA, the bias
block and the sequencer are paid once. Each column is its own tac_core,
tac_phase (with its own steering level, so one column's photon never moves the
other's hold cascode gate) and tac_spad_fe, whose hit register tells the
readout whether the frame's held value is a return.

```
                     +------------------------------+
  ibias --> tac_bias |  tac_ramp (shared)           |
                     |  floor, 32 units, log stage  |---- ramp (log node) ---+--------------+
  tac_seq (shared) --+------------------------------+                        |              |
   step[31:0] ramp_en pretrack log_end arm stop --------------------->+-------------+ +-------------+
                                                                      | column a    | | column b    |
  spad_an_a --> tac_spad_fe a --> det_en_a, hit_a ------------------->| tac_phase   | | tac_phase   |<-- tac_spad_fe b <-- spad_an_b
                                                                      | tac_core    | | tac_core    |
                                                                      +-------------+ +-------------+
                                                                        | out_a           | out_b
                                                                      ADC a             ADC b
                                                                        | code_a, hit_a   | code_b, hit_b
                                                                      +-------------------------------+
                                                                      | tac_hist: a histogram a column |
                                                                      +-------------------------------+
```

| Pin | Direction | Function |
|---|---|---|
| vdda, vddd, vss | supply | as for the single converter, fed through 1 ohm each in the pair's benches |
| ibias, clk, rst_n, start, stop | input | shared by both columns, as for the single converter |
| spad_an_a, spad_an_b | input | each column's SPAD anode |
| out_a, out_b | output | each column's held output, to its ADC |
| hit_a, hit_b | output | high after a frame that a photon ended, low after a miss, held until the next frame ends |

The readout tac_hist (rtl/tac_hist.sv) takes each column's 8-bit code and hit
once a frame on code_valid and keeps 128 saturating 6-bit bins a column over
codes 80 to 207. Every update compares the bin's new count with the column's
running peak, a tie going to the lower code, so the peaks and their counts
are presented with peak_valid on the edge that counts the last of frames[5:0]
frames, and every bin is cleared on that edge. Its whole clock passes one
dlclkp opened by code_valid, with one more dlclkp behind it for each group of
eight bins.

<!-- pair results table: scripts/results_table.py -->

Figures from the .ci/run of commit 8b82b00 on a clean clone, where all five sign-offs ended SIGNOFF PASS.

| Row | Limit | Worst | Where | Simulated on | Status |
|---|---|---|---|---|---|
| Frames of the pair that fail a functional check in either column, typical corner | at most 0 | 0 | tt | extracted ramp, both cores and both front ends, other blocks schematic | met |
| Frames of the pair that fail a functional check in either column, every corner | at most 0 | 0 | tt | extracted ramp, both cores and both front ends, other blocks schematic | met |
| Supply power of the pair averaged over a 2 us frame with one detection in each column, per column | at most 90 uW | 41.02 uW | tt | extracted ramp, both cores and both front ends, other blocks schematic | met |
| Column b's deviation from a fitted a + b ln(t + t0), 2 to 64 ns, as a share of the log swing, the worse of column a missing and column a detecting in step 1 | at most 4 % | 2.456 % | ss_cold | extracted ramp and both cores, other blocks schematic, photon 1.7 ns after its step line's edge | met |
| Smallest of column b's 31 steps between successive detections, the worse of column a missing and column a detecting in step 1 | at least 0.5 mV | 1.345 mV | ss_cold | extracted ramp and both cores, other blocks schematic | met |
| Failed checks of the readout's bench against its reference model | at most 0 | 0 | no corner | RTL and mapped gates, Icarus | met |
| Outputs of the readout that are unknown after reset | at most 0 | 0 | no corner | RTL and mapped gates, Icarus | met |
| Routing and DRC violations left by the readout's OpenROAD flow | at most 0 | 0 | routed layout | routed readout, OpenROAD | met |
| Worst setup or hold slack of the routed readout at the slow corner | at least 0 ns | 0.3058 ns | ss, 1.60 V, -40 C Liberty | routed readout, OpenROAD | met |
| Worst setup or hold slack of the routed readout at the fast corner | at least 0 ns | 0.1641 ns | ff, 1.95 V, 100 C Liberty | routed readout, OpenROAD | met |

<!-- end of pair results table -->

The pair's power row is its energy from start to stop, as the single
converter's power row is. tac_ramp, both tac_core and both tac_spad_fe are
extracted from their layouts, and the readout's slack and violations are from
its routed layout. Its routed power at tt with the testbench's activity is
17.5 uW for both columns, and the crosstalk bound is listed in
signoff/pending (0.66 mV at tt against 0.5 mV).

## Use

The whole converter runs one miss frame and two detection frames, then a
calibration frame at stage 5, a calibration frame ended by stop and three
short-range frames 300 ns apart, at the typical corner. It prints its held
output (held_mv, the output after a photon 3 ns into the frame), the top of
the miss frame, each mode's power at its own frame rate and its checks:

    make frame

The ambient bench runs the whole converter through two frames with a return
20 ns after the shot, one with an ambient photon 1.5 ns before the shot and
the same return, one with the ambient photon and no return, and a calibration
frame at stage 0. It prints how far the return after the ambient photon holds
from the clean one (busy_held_mv) and checks that every frame opens and that
hit follows what each frame converted:

    signoff sim signoff/tac.toml ambient --corner tt

The transfer model (tac/model.py) takes its parameters from block simulations
at one corner and compares its held output with the transistors' 32 held
values. Its bench writes the parameters to params.json in its run folder, and
the decode reads them:

    signoff sim signoff/tac.toml model --corner tt

    from tac import model
    transfer = model.Transfer(model.load_parameters("params.json"))
    decoder = model.Decoder.from_transfer(transfer)
    decoder.distance(decoder.code(12.0))    # middle of the code's range, m
    decoder.resolution(1.0)                 # range width of one code at 1 m

A die is decoded through its own calibration codes: one code at each of the
32 stage times (mode 10) and at the linear times of stop (mode 11), each the
most frequent code of 63 calibration frames:

    times = model.stage_times().tolist() + list(model.CAL_LINEAR_TIMES)
    decoder = model.Decoder.from_calibration(times, codes)

The sequencer goes through the kit's OpenROAD flow at 500 MHz with the slow
and fast Liberty corners and a 5 % derate, and its routed layout is timed one
corner at a time:

    signoff sim signoff/tac.toml flow

The sequencer's Icarus bench maps rtl/tac_seq.sv to kit cells and runs the
same frames on the RTL and on the mapped netlist, with the kit's functional
cell models. It compares every output with a reference model in each clock
cycle and counts the edges of both gated clocks. Unknown outputs are counted
from the first assertion of rst_n, at power-up with the other inputs still
unknown, and rst_n is asserted again in pre-track and in the log window:

    signoff sim signoff/tac.toml logic

The tests build the sequencer netlist and the GDS of the core and the ramp
generator, run the measurement code's unit tests, the sign-off of the whole
converter (signoff/tac.toml), the edges bench at the three corners (which no
row uses, so `signoff sim` runs it), the design review's bounds on the bench
figures (`python3 -m tac.bounds`), the sign-off of the drawn core
(signoff/tac_core.toml), of the drawn ramp generator
(signoff/tac_ramp.toml) and of the drawn front end (signoff/tac_spad_fe.toml),
and then the sign-off of the pair and its readout (signoff/tac_pair.toml). A review bound that misses while its row stays in
signoff/pending is printed as a listed miss and does not fail the run:

    make test

All sign-offs and the edges bench start together (scripts/signoff_all.sh).
The .ci/run of commit 8b82b00 on a clean clone took 65 minutes with an empty
HOME, and all five sign-offs ended SIGNOFF PASS. The ambient bench has a
60-minute guard and the pair's frame bench a 150-minute one, against the 30
minutes that signoff allows by default; the power bench took 25 minutes at tt
in that run and has a 60-minute guard. Before the sequencer's netlists are
built, `make test` runs the sequencer's OpenROAD flow once (about a minute)
for the routed netlist that the power bench simulates.
The .ci/run of commit ebaa3e4 took 91 minutes on 8 cores at 2.0 GHz with an
empty HOME, against the 120 minutes that CI allows and the 30 that it aims at.
The benches and flows printed 51176 CPU seconds, the faults included, most of
them with twice as many runs as cores. signoff starts the benches in the order
of the rows, so the single converter's frame bench starts about 23 minutes in,
behind the mismatch samples of the log curve, and its faults follow it. The
frame benches hold their step to 0.5 ns, because a 2 ns step between the clock
bursts failed to converge and was cut back at about forty Newton iterations a
point. That took the frame bench at tt from 51 to 28 minutes beside other
runs, with its figures within 0.02 mV. The readout's OpenROAD flow pads every
cell by one site and took 47 minutes of wall time and 4492 CPU seconds in that
run, against 6985 CPU seconds before.

`make records` runs the device sweeps, the corner
crossings, the sequencer alone over a frame and the reset cases, and keeps
their output in records/results.

Both need ngspice, yosys, Icarus Verilog, OpenROAD with its flow scripts
under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`
and `signoff`, the sign-off tool that the project needs and does not contain.
Only a last line of `SIGNOFF PASS` from `signoff run signoff/tac.toml` means
signed off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`, which CI prints. Python needs numpy, scipy and pytest, and matplotlib for the datasheet's plots.

## Operating notes

The linear current's bias lines charge from 0.1 uA. After power-up they are
within 7 mV of their final level at 2 us and within 0.02 mV at 5 us
(frame_reset record), so the first frame must start at least 5 us after
power-up. A start pulse while rst_n is low does nothing, and rst_n in
mid-frame leaves the held value where it was.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and tac_top.spice and tac_pair.spice above them |
| rtl/ | the sequencer and the readout, and the make rules that map them to kit cells |
| benches/ | ngspice testbenches, the sequencer's Icarus testbench, the bench SPAD and the ADC input model |
| tac/ | the transfer model and its bench, measurement code for the benches, the scripts that run the sequencer's and the readout's benches, and the readout's code streams |
| flow/ | the sequencer's OpenROAD configuration, constraints and the script that runs it, and the readout's in flow/hist |
| tests/ | unit tests of the measurement code, with their inputs in tests/cases, and the planted faults in tests/faults |
| layout/ | the klayout.db scripts that draw tac_core and tac_ramp, the drawing steps they share (draw.py), and the make rules for their GDS and pictures |
| signoff/ | the sign-off configurations, the specification limits and the open rows |
| records/ | device sweeps and long runs kept outside CI, with their results |
| doc/ | datasheet with its plots, design review, design failures and the voltage range |
| scripts/ | generators of the sequencer netlist, the datasheet's plots and results table, and the bench timing |
