# tutela-tac

tutela-tac is a compressive time-to-amplitude converter for one SPAD column of a
flash-LiDAR receiver in SKY130. It turns the time from the laser shot to the
first photon into one held voltage, logarithmic in time over the first 64 ns and
linear from 64 ns to 2 us, on a single hold capacitor. It runs from 1.62 to
1.98 V over -40 to 105 C, from a 1 uA bias reference and a 500 MHz clock.

- Stepped current ramp of 32 cascoded 0.6 uA mirror pairs above an always-on
  floor, clocked through a gated thermometer shift register. Every pair flows
  at all times and is steered to the ramp or to a dump, so the mirror bias
  does not move at the shot
- Subthreshold log stage sampled onto a 20 fF MIM capacitor by a long switch
  with half-size dummies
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
  | enable latch            |     +---->|  log stage, sample switch,  |
  +-------------------------+     |  +->|  hold cap, linear TAC,      |
                                  |  |  |  follower (drawn)           |
                                  |  |  +-----------------------------+
  +-------------------------+     |  |         ^ ramp (current)
  |       tac_seq           |-log_end  |  +-----------------------------+
  | pre-track count, clock  |-pretrack-+  |  tac_ramp                   |
  | gates, shift register,  |--step[31:0]>|  floor + 32 cascoded pairs  |
  | log_end, arm            |           +-----------------------------+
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

## Results

Every figure is from the `.ci/run` of commit 03cc27e on a clean clone (signoff
1.6c, corners tt, ss_cold and ff_hot of the specification). tac_core is
simulated as extracted from its layout (capacitance only), and every other
block as kit transistors from its schematic, with the sequencer as
sky130_fd_sc_hd cells in the frame bench. signoff prints such rows as met on
the schematic, because not every block is drawn. Rows not built yet are listed
in `signoff/pending`. Power is the supply energy of one detection frame from
start to stop (2029 ns), divided by that time, with the free-running clock's
cost on the first clock gate measured and added where the bench stops its
clock. Over the whole 2470 ns period it is 64.6 uW.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Log deviation from a + b ln(t + t0), 2 to 64 ns | at most 4 % | 1.830 % | ff_hot | met |
| Log swing, 2 to 64 ns | at least 70 mV | 118.6 mV | ss_cold | met |
| Smallest log step | at least 0.5 mV | 1.403 mV | ss_cold | met |
| Smallest log step, 20 mismatch samples | at least 0.5 mV | 1.429 mV | tt sample 16 | met |
| Linear swing, 64 ns to 2 us | at least 300 mV | 377.4 mV | ss_cold | met |
| Linear INL, share of the swing | at most 1 % | 0.187 % | ff_hot | met |
| Droop over 2 us at 105 C | at most 8 mV | 0.984 mV | ff_hot temp=105 | met |
| Droop over 2 us at 105 C, tac_core drawn (signoff/tac_core.toml) | at most 8 mV | 0.984 mV | ff_hot temp=105 | met |
| Failed frame checks, tt | at most 0 | 0 | tt | met |
| Failed frame checks, every corner | at most 0 | 0 | tt | met |
| Power over a frame with one detection, tt | at most 90 uW | 68.07 uW | tt | met |
| Model against transistors | at most 3 mV |  |  | not built yet |
| Sequencer bench failures | at most 0 |  |  | not built yet |
| Sequencer unknowns after reset | at most 0 |  |  | not built yet |
| Sequencer flow violations | at most 0 |  |  | not built yet |
| Sequencer slack, slow corner | at least 0 ns |  |  | not built yet |
| Sequencer slack, fast corner | at least 0 ns |  |  | not built yet |
| Held-output noise, .noise estimate (stretch) | at most 1 mV | 1.147 mV | ff_hot | missed (stretch) |
| Range resolution at 1 m (stretch) | at most 0.35 m |  |  | not built yet (stretch) |

The drawn core passes the kit's KLayout DRC deck and Magic's full rules with
no error and matches its schematic in LVS (signoff/tac_core.toml, SIGNOFF
PASS). The three planted faults (one ramp pair at four times its width, the
linear reference stack miscounted, a dummy's gate on the switch phase in the
layout) are caught. The same run gives these bench figures, which the design
review bounds and `python3 -m tac.bounds` checks:

| Figure | Bound | Worst | Where |
|---|---|---|---|
| Ramp bias change from the shot to 64 ns (logcurve.bias_kick_mv) | at most 3 mV | 0.073 mV | tt sample 10 |
| Fall of a held value within a step (logcurve.step_sag_mv) | at most 0.05 mV | 0 | every corner |
| First linear value above log step 32 (linear.first_gap_mv) | 0 to 3.85 mV | 0.059 mV | ff_hot |
| Fall among photons at 63.5 to 65 ns (linear.join_fall_mv) | at most 0.05 mV | 0 | every corner |

![tac_core as drawn](doc/tac_core_layout.png)

## Use

The whole converter runs one miss frame and two detection frames at the
typical corner, printing its held output (held_mv, the output after a photon
3 ns into the frame), the top of the miss frame and its checks:

    make frame

Decoding the held output into a range needs the transfer model, which is not
built yet.

The sequencer's Icarus bench maps rtl/tac_seq.sv to kit cells and runs the
same frames on the RTL and on the mapped netlist, with the kit's functional
cell models. It compares every output with a reference model in each clock
cycle and counts the edges of both gated clocks. Unknown outputs are counted
from the first assertion of rst_n, at power-up with the other inputs still
unknown, and rst_n is asserted again in pre-track and in the log window:

    signoff sim signoff/tac.toml logic

The tests build the sequencer netlist and the core's GDS, run the measurement
code's unit tests, the sign-off of the whole converter (signoff/tac.toml) with
the design review's bounds on its bench figures (`python3 -m tac.bounds`), and
the sign-off of the drawn core (signoff/tac_core.toml):

    make test

The sign-off runs take about 44 CPU-minutes (2635 s in the simulators, the
faults included), 9 minutes on 8 cores. `make records` runs the device sweeps, the corner
crossings, the sequencer alone over a frame and the reset cases, and keeps
their output in records/results.

Both need ngspice, yosys, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`
and `signoff`, the sign-off tool that the project needs and does not contain.
Only a last line of `SIGNOFF PASS` from `signoff run signoff/tac.toml` means
signed off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`, which CI prints. Python needs numpy, scipy and pytest.

## Operating notes

The linear current's bias lines charge from 0.1 uA. After power-up they are
within 7 mV of their final level at 2 us and within 0.02 mV at 5 us
(frame_reset record), so the first frame must start at least 5 us after
power-up. A start pulse while rst_n is low does nothing, and rst_n in
mid-frame leaves the held value where it was.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and tac_top.spice above them |
| rtl/ | the sequencer, and the make rules that map it to kit cells |
| benches/ | ngspice testbenches, the sequencer's Icarus testbench, the bench SPAD and the ADC input model |
| tac/ | measurement code for the benches, and the script that runs the sequencer's bench |
| tests/ | unit tests of the measurement code, with their inputs in tests/cases, and the planted faults in tests/faults |
| layout/ | the klayout.db script that draws tac_core, and the make rules for its GDS and picture |
| signoff/ | the sign-off configurations, the specification limits and the open rows |
| records/ | device sweeps and long runs kept outside CI, with their results |
| doc/ | design review, design failures, the voltage range and the picture of the drawn core |
