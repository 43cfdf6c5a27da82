Design failures
===============

Each failure met while the converter was built, with its cause and fix. The
run that showed it is named with the corner, and every figure is from the
schematic.

ramp_en sampled itself low at ss_cold
-------------------------------------

In the frame bench at ss_cold the log window never ended. log_end stayed low
until stop, so track stayed high for the whole miss frame. ramp_en rose at the
shot and fell again on the next clock edge. The ramp_en register drove the 128
gates of the ramp's steering logic directly, and its output crossed half the
supply 2.0 ns after the clock edge. Its next state is the shot or its own
output, and it sampled its own output before that output had risen. The
sequencer alone on the same corner worked, because it had no ramp load.

The register now keeps a light output for the sequencer's own logic, and a
sky130_fd_sc_hd__buf_4 drives ramp_en into the ramp. At ss_cold ramp_en now
rises 1.2 ns after the shot edge and log_end rises 65 ns after it.

pretrack outlasted the shot
---------------------------

pretrack was cleared one clock after the shot, so track stayed high into the
second step. Clearing the pre-track register on the shot itself let the stage
clear glitch, because the register and ramp_en change on the same edge. The
register now keeps its old timing for the clock gates and the stage clear,
and the pretrack output is the register gated by the ramp register, which
ends it within 1.4 ns of the shot edge at every corner.

Ramp mirror gate undriven
-------------------------

tac_bias declared pbias and never drove it, so the ramp had no step current
outside benches that fed the gate from their own diode. tac_bias now mirrors
three fifths of the reference into a pfet diode of the ramp unit's size.

Log fit on times in seconds
---------------------------

The log fit returned a slope 2.3 % low on a synthetic curve of known slope,
because the fit ran on times of order 1e-9 s with a start value of zero for
t0, and the optimiser stopped early. The fit now runs on times scaled to the
first detection and converts a and t0 back.

INL against the least-squares line
----------------------------------

The INL took the distance from the least-squares line, which for a parabolic
bow is two thirds of the bow rather than the half that the best straight line
leaves. The INL is now taken against the minimax line, found as a linear
program.

Check messages that voided a run
--------------------------------

The frame bench first printed its failed checks with the word that ngspice
uses for its own errors, and signoff voided the whole run instead of counting
the errors. The messages now begin with "check failed".

Linear source switched at its cascode gate
------------------------------------------

The first linear source was turned on and off at its cascode gate. While it
was off, the series stack behind the cascode charged toward vdd, and when it
was turned on that charge ran into the hold node for microseconds. Held values
at tt rose 744 mV from 64 ns to 2 us with 14.7 % INL. The current now stays on
for the whole frame, and its cascode output is steered to the hold node or to
the follower output. The linear bench gives 371 mV and 0.49 % INL at tt.

Steering gate pedestal
----------------------

A first steering gate of low-threshold devices with unequal duties left a
13.5 mV pedestal that changed with the held level. It was replaced by a
regular transmission gate with half-size dummies on the opposite phase.

Slow break-before-make chain
----------------------------

The chain that keeps the hold and dump gates from conducting together had
four long-channel inverters, so the hold gate closed 0.9 ns after log_end and
a photon at 64.5 ns held only part of the steering step. Two minimum inverters
replaced it. The handover still takes 0.5 ns at tt and longer at ss_cold, so
the first linear photon of the linear bench is placed at 65 ns.

Hold gate closed while the log stage still drove the node
---------------------------------------------------------

Delaying log_end into track so that the hold gate closed while the switch
still conducted froze a log-node transient, added 6 mV and made the start of
the linear segment non-monotonic. The change was reverted.

Held values that moved with the time step
-----------------------------------------

With ngspice's default charge tolerance (1e-14 C, about half the charge on
the hold node) held values moved by 2 to 4 mV with the time step, and a 1 mV
step appeared at 65 ns. The linear and droop benches set chgtol to 1e-17 and
use Gear integration, which matches a 0.05 ns reference within 0.06 mV at a
10 ns step.

ADC input read before the follower settled
------------------------------------------

The follower charges the 250 fF ADC capacitor with a time constant of about
12 ns, so a held value read 8 ns after the photon with the ADC gate closing
was not settled. The benches keep the ADC gate open during the hold, as it is
until the ADC samples after stop. The model's transmission gate was also
widened, because at ss_cold with out near 0.8 V it settled with a 110 ns time
constant, under two time constants of the 200 ns sampling window.

Linear bench started from the end of the ramp
---------------------------------------------

To save time, a variant of the linear bench started each run from the
operating point with 31 steps on, 2 ns before step 32. Its swing and INL
agreed with the whole-frame bench (371.5 mV and 0.54 % against 371.0 mV and
0.49 % at tt), but every held value was about 22 mV lower. The cause is the
kick on pbias described below, which is still recovering at 64 ns. The linear
bench keeps the whole log window in every run.

Bias lines after power-up
-------------------------

In the reset record, a frame started 100 ns after power-up held 0.60 V at the
end of a miss frame at tt, against 1.27 V in a settled frame. The linear
current's bias lines charge from 0.1 uA and were still moving 3.6 us after
power-up. The record now starts its first frame 8 us after power-up and prints
how far the linear bias line is from its final level at 2 and 5 us. The
datasheet must state the wait after power-up.

Ramp bias line kicked at the shot
---------------------------------

While ramp_en was low both cascodes of every ramp step were off, so each step's
pfet mirror sat in triode with its drain at vdd. When ramp_en rose at the
shot, all 32 mirrors entered saturation together and their channel charge
pulled pbias down by 68 mV at tt (0.7037 V before the shot, 0.6354 V just
after), recovering through the 0.6 uA diode with a time constant near 90 ns.
Step currents ran up to 1.9 times nominal at the start of the log window, and
held values fell within each late step. Each step's dump cascode now conducts
whenever its ramp cascode does not, ramp_en or not, so no mirror drain moves
at the shot. The logcurve bench gives bias_kick_mv of 0.017, 0.018 and 0.017
mV at tt, ss_cold and ff_hot, and no held value falls within steps 2, 16 and
32 by more than 0.022 mV.

Early photons derived from the hold node
----------------------------------------

The logcurve bench first derived the held value of a photon 0.3 ns earlier
from the hold node's slope at the switch opening, and was 5 mV off because the
falling track edge had already moved the hold node. Measured from the
photon's edge it was still 0.84 mV off at step 1 (ff_hot), so steps 1 to 8 are
detected again 0.3 ns earlier and only steps 9 to 32 use the slope.

Hold pedestal across the log range
----------------------------------

Balancing the switch's overlap (R12) cut the pedestal from 7.8 mV to 5.7 mV at
5 ns, but it still moves by 1.1 to 2.2 mV across the log range (logcurve,
ped_1_mv to ped_32_mv: 6.3 to 4.8 mV at tt, 1.5 to 3.6 mV at ss_cold, 7.7 to
6.6 mV at ff_hot), against the 0.3 mV that a fit would absorb. The deviation row still holds, and the
model's pedestal term must carry the slope.

First frame after the operating point
-------------------------------------

In the frame bench at ff_hot the miss frame's held top was about 100 mV above
that of a settled frame, and the step at stop was 42 mV instead of 5 mV. Under
reset the hold node floats, and at 105 C the operating point leaves it, the
follower output and the steering node near vdd. When the pre-track pulls the
hold node down to the log node, the output swings by about 1.2 V and kicks
plin through the linear stack, 23 mV at ff_hot, which then recovers over
microseconds and raises the linear current through the whole first frame. The
frame bench's checks do not depend on that top, and its detection frames start
after the miss frame. The reset record starts its first frame 8 us after
power-up and holds 1.449 V at ff_hot. Whether a miss frame's top, which also
swings the output by about 0.7 V at the next pre-track, moves the linear
current of the frame after it has not been measured.

Series stacks written as subcircuits
------------------------------------

Writing tac_bias's two ten-unit series stacks as two tac_bias_fifth
instances in series, topologically the same circuit, moved plin from 0.7630 V
to 0.7556 V and plinc from 0.5935 V to 0.5799 V in a standalone operating
point at tt, while pbias and vbnc did not move. The cause was not found, so
the stacks stay written out device by device, and the pbias stacks, which
have always been fifths, were not compared against a flat netlist.

Steering gates switched at log_end
----------------------------------

The first repair of the handover dumped the linear current into the log node
and steered it with a matched pair of cascodes, whose gates were switched
between plinc and vdd at log_end. Each switch moves the gate charge of one
cascode (about 8 fC) onto plinc, which the 0.1 uA diode restored over about
100 ns. plinc rose by 113 mV at tt, lsrc followed, and the stack's drain
charge reached the hold node late. The first gap was 0.39 mV, but the slope
from 65 to 100 ns was a quarter low and the hold node fell by 4 mV between 65
and 70 ns after a 1 uA plinc diode and an nfet pass gate shortened the
recovery to a few nanoseconds. The pfet that first passed plinc to the gate
could not pull it below about 0.7 V quickly, and the hold cascode reached
plinc only after 100 ns.

The current is now steered into the hold node from the start of pre-track to
the photon or stop. While the switch is closed the hold node is the log node,
so the switching at the start of pre-track is absorbed there, and log_end
only opens the sample switch. The linear bench gives first_gap_mv of 0.031,
0.318 and 0.125 at tt, ss_cold and ff_hot and INL of 0.04 to 0.17 %.

Steering dummy on gdump
-----------------------

A half-width dummy with both ends on hold and its gate on gdump cancelled the
hold cascode's drain overlap at the photon. gdump reaches plinc only as plinc
recovers from the charge it takes, a few nanoseconds after the photon, and the
dummy carried that settling onto the hold node, which fell by 1.9 mV after the
read at 2.5 ns. In the extracted core the same dummy coupled the slow drift of
gdump while a value is held (0.24 fF), and droop_core reached 2.1 to 2.3 mV
against 0.26 mV on the schematic. The dummy was removed. Since the hold cascode
now turns off in the same way at every photon and stop, its overlap adds one
fixed pedestal, log or linear, and the hold node is settled within 1 ns of
the switch opening.

ramp_en falling with log_end in the logcurve bench
--------------------------------------------------

The logcurve bench dropped ramp_en at log_end, while the sequencer drops it
one clock later. On the extracted core at ff_hot the photon late in step 32
(64.7 ns after the shot) was caught by the falling ramp before the switch
opened, so it held 0.085 mV below the photon 0.7 ns earlier and the smallest
step fell from 2.0 to 1.2 mV. The bench now drops ramp_en 2 ns after log_end.

Hold pedestal from the drawn wiring
-----------------------------------

The first drawing of tac_core raised the logcurve pedestal (held minus tracked
hold node) from about 10 mV on the schematic to 28 mV at tt on the extracted
core. Magic counts the capacitor's top plate as the hold net, and track and
trackb ran under it, while the met2 hold riser sat within a micron of trackb.
The hold wiring coupled 0.23 fF to trackb and 0.15 fF to ghold, which both
rise at every photon. The hold riser now runs on met4, track and trackb leave
the capacitor behind a met2 vss guard, and the hold cascode's drain leaves
sideways on li. The couplings fell to 0.077 and 0.050 fF and the pedestal to
17.7 mV at step 1. The rest is inside the devices themselves (the dummy's gate
to its own contacts, the hold cascode's gate to its drain).

Model settled slower than the transistors
-----------------------------------------

The model's first cut took the log node's capacitance as the peak of Im(Y)/w
(62.0 fF at tt), as the logcurve bench prints it, and gave each unit a delay
to half its current and a separate edge charge. At tt the model held steps 2
to 5 up to 4.35 mV low (``model`` bench, extracted tac_core), against the
3 mV row. Below 40 MHz Im(Y)/w of the log node is flat at 47.8 fF, and it
rises to the 62 fF peak only above 100 MHz, where the cascode's inner node
leads. A settling of nanoseconds sees the flat value. The fixed-node edge run
also showed a short bump and a dip of up to 2 uA within 0.3 ns of the edge,
so a delay to half current picked the bump. The model now takes the
capacitance from 1 to 10 MHz and drives the log node with each unit's whole
edge waveform, scaled to the unit's own current. Its largest error fell to
1.20, 1.32 and 1.68 mV at tt, ss_cold and ff_hot.

Held-output noise above 1 mV at ff_hot
--------------------------------------

The noise stretch row (at most 1 mV rms) misses at ff_hot with 1.147 mV on the
extracted core (``noise`` bench, .noise estimate). Nearly all of it is the
linear current's own noise integrated over the linear window: a linear
detection at 2 us holds 1.13 mV of it on the hold node, 0.62 of full shot
noise, against 0.58 mV frozen from the tracked log node. That noise is
0.62 sqrt(q S T / C) for a linear swing S T on the hold node, so at a fixed
swing only a larger hold capacitance lowers it, as the square root. Meeting
1 mV at ff_hot needs about 40 fF on the hold node instead of 27 fF. Each
attempt below was simulated on the schematic (signoff sim --schematic),
whose hold node has about 5 fF less than the extracted one.

1. A 4.2 x 4.2 um MIM capacitor and the linear stack cut from eleven to
   seven units, which keeps the linear slope. The noise fell from 1.387 to
   1.071 mV at ff_hot (about 0.93 mV expected once extracted), and the
   linear swing stays within 3 %. While the switch tracks, the hold node
   also loads the log node, whose capacitance at the floor rose from about
   48 to 62 fF. Step 1 then settles more slowly, and log_deviation rose
   from 1.7 % to 2.46 % at tt and from 3.20 % to 4.72 % at the ss, 105 C,
   1.62 V crossing, which misses the 4 % row there. Rejected.
2. More overdrive in the linear stack, with every stack unit and the
   reference diode lengthened from 4 to 10 um so that the current stays at
   7.4 nA. The share of full shot noise stayed at 0.62 (1.353 mV at ff_hot),
   so the stack's noise does not fall with its overdrive at this current.
   Rejected.
3. Attempt 1 with the ramp's floor doubled to two units' worth, so the
   first steps start from a larger current and settle in time with the
   larger hold node on the log node. log_deviation fell to 0.82 to 0.92 %
   at the three corners and 1.87 % at the ss, 105 C, 1.62 V crossing, the
   log swing to 99.9 mV at ss_cold, the linear swing at ss_cold stayed at
   401.9 mV, and the noise was 1.072 mV at ff_hot on the schematic. The
   planted ramp_pair_width fault, whose stage 4 unit carries about 2.4
   units because its cascode limits it, then no longer failed
   log_deviation (3.28 to 3.57 %). With the wide pair in stage 2 or 3
   instead, it reached only 4.05 to 4.08 % at ff_hot, too close to the
   4 % row to be a dependable catch. Not taken.
4. Attempt 3 with a floor of one and a half units. The crossing fell to
   2.36 %, but the stage 4 fault gave 3.66 % at worst. Not taken.

The hold capacitor stayed at 3 x 3 um with eleven stack units until the
planted ramp fault was replaced by one that the better curve fails clearly
(one stage's unit driven from the next stage's line). The design now takes
attempt 3 with a floor of three units, and the noise row is met (see
"Floor doubled in one mirror" for what attempt 3 held).

Floor doubled in one mirror
---------------------------

A trial of attempt 3 that doubled the floor by drawing its one mirror at
twice the width, behind the same 0.42/0.5 cascode, gave a log deviation of
1.26 and 1.22 % at tt and ff_hot (``logcurve``, schematic), against 0.82 and
0.85 % for attempt 3 as recorded, whose floor was two whole units, each a
mirror with its own cascode. At the ss, 105 C, 1.62 V crossing the two whole
units gave 1.87 %. The floor current of the wide mirror was not measured, so
the cause is not traced further. The floor is now three whole units (0.56 to
0.65 % at the three corners and 0.91 % at the crossing, schematic).

Edge cancel too small
---------------------

The first cancelling pfet on the ramp, 0.42/0.15 with both ends on the ramp
and its gate on the unit's dump line, cut the largest fall around a step
edge in the ``edges`` bench (schematic) from 0.93 to 0.19 mV at tt and from
1.22 mV to none at ff_hot, which left too little room under the 0.2 mV bound.
A length of 0.25 um gave 0.26 mV at tt, and a dump inverter of twice the
drive gave 0.18 mV. A width of 0.55 um gave 0.025, 0.11 and 0 mV at tt,
ss_cold and ff_hot, and the gate on the step line instead of the dump line
0, 0.09 and 0 mV. Idle, each cancelling device adds about 0.5 fF to the log
node at ff_hot, so the 32 of them raised the schematic's node from 58.6 to
about 74 fF there.

Edge cancel late on the extracted ramp
--------------------------------------

With tac_ramp drawn and extracted, one 0.42/0.15 cancelling finger on the
dump line left falls of 0.48, 0.37 and 0.51 mV at tt, ss_cold and ff_hot, a
dip 0.1 to 0.2 ns after the edge followed by an overshoot, so the cancel came
late. The dump inverter's 0.42/0.35 pfet charged the drawn dump line and the
gates behind it too slowly. A second finger alone gave 0.41, 0.30 and
0.47 mV, and a 0.42/0.15 inverter pfet with one finger 0.23, 0.24 and
0.06 mV. Both together gave 0.16, 0.12 and 0.08 mV, but put back more charge
than the cascode takes: in mismatch sample 10 at tt the photon 1 ns after the
edge of step 32 held 0.098 mV above the one at 1.7 ns, against the 0.05 mV
bound on step_sag_mv. The step line leads the cascode's gate, which put the
cancel in time on the schematic, but reaching each unit's cancel gate from
its step drop on the drawn unit would need a track through the cascode bar,
so the dump line was kept.

The unit now has one finger, and the nand and inverter pfets are 0.84 um
wide, with the inverter's at 0.15 um long. The edges bench gives 0.13, 0.17
and 0 mV on the extracted ramp, and step_sag_mv is 0 at the three corners and
in 20 mismatch samples at each of them (``logcurve``, run once outside CI).
The unit pitch is 3.25 um, from the two-finger drawing. At the slow and cold
crossing with low-value passives the fall is still 0.219 mV (``edges``
record), so that case is listed in signoff/pending.

Log node over its budget
------------------------

The log node is 108 to 111 fF (peak of Im(Y)/w, ``logcurve``) at the three
corners with tac_ramp and tac_core extracted, against the 95 fF of the plan.
Three records on the way:

1. The first drawing placed the cascodes behind the mirrors as well as the
   nand gates, so every ramp drop crossed the mirror row. Magic gave the ramp
   34 fF of wiring. With the cascodes between the mirrors and the ramp line
   it gives 22 to 23 fF, and that floorplan was kept.
2. Two cancelling fingers a unit gave 127 fF at ff_hot, against 108 fF with
   one finger and the faster dump inverter, which is the design now.
3. A high-threshold pfet (pfet_01v8_hvt) as the cancelling device was
   checked as one device in an AC run at ff, 105 C, with its ends at
   0.43 V and its gate at 0 V. It showed 0.44 fF against 0.51 fF, about
   2 fF over 32 units, and was not taken.

The floor time constant with the flat capacitance stays at 3.15 ns at ff_hot,
under the 3.5 ns that the budget serves, and log_deviation is met with 1.17 %
at worst. The row stays listed in signoff/pending.


Crosstalk through the shared log node
-------------------------------------

With two columns on one ramp, column b's held output moved by 1.72 mV at tt
when column a detected 1 ns before b in step 2 (``pair_log`` at 1e16090, ramp
and core extracted), against the design review's 0.5 mV. Three records:

1. As first built, with both dummies of the sample switch at the switch's
   length, the log node rose by 1.6 to 2.1 mV at b's photon in steps 1 and 2
   and by 1.0 mV in step 16 with a 0.5 ns lead, and b's held output followed
   (1.28, 1.72 and 1.03 mV).
2. Column a's switch was replaced by an ideal switch with no dummies in a
   schematic run at tt, so that a's photon put no charge on the node. b still
   moved by 0.75 mV in step 1 and 1.12 mV in step 2, while step 16 fell to
   0.07 mV. The rest is the load step: a's 40 fF hold leaves a node that still
   settles in steps 1 and 2 (time constant about 1.8 ns), so b settles faster
   from then on. The same run with one and three extra floor units gave
   0.77 and 0.36 mV in step 2, so the load step alone needs about six floor
   units, which would take the log swing near the 70 mV row at ss_cold.
3. The ramp-side dummy was shortened so that a's photon leaves a small net
   pull on the node, which offsets the faster settling. At tt, extracted,
   lengths of 0.20, 0.18 and 0.16 um gave 0.98, 0.66 and 0.40 mV. At 0.16 um
   ff_hot overshot to -0.86 mV in step 1, where the node settles fast and the
   charge dominates. 0.18 um is kept, with 0.66, 0.64 and 0.44 mV at tt,
   ss_cold and ff_hot (``pair_log`` at 16a8040). The single converter is
   unchanged by it (log_deviation 1.16 % at tt) because its own hold is
   already off the node when the ramp-side dummy turns on.

The crosstalk stays listed in signoff/pending. Meeting 0.5 mV at every corner
needs a node whose settling does not depend on how many holds track it, which
is the buffer between the ramp generator and the samplers named as later work
in the architecture.

Calibration stage pick too slow for one step period
---------------------------------------------------

The calibration stop was first a register on the step clock whose data picked
stage cal - 1 out of the 32 stages. yosys and abc mapped the pick on the cal
pins to mux4 cells, and the routed sequencer failed setup at the slow corner
by 1.80 ns (``flow``, before the mode pins were constrained). The pick is now
split over two edges: eight group registers, each an and-or of four stages
built from kit a22oi and nand cells, take the data of stage cal - 1 one edge
ahead, and the calibration stop takes the or of the groups. cal = 0 has no
edge before it and enters the stop directly. The new registers meet setup with
0.09 ns or more at the slow corner.

Stage 31's ramp line load on the end of the window
---------------------------------------------------

With the calibration registers on the step clock, the path from stage 31 to
log_end_n, which crosses from the step clock to gclk, missed setup by 0.008 ns
at the slow corner (``flow``). Stage 31's output also drives its ramp line
(10 fF in the constraints) and took 0.92 ns from the clock. Giving the
calibration registers their own clock buffer, so the stages' clock had its
old load, did not recover it. log_end_n now ends the window from a copy of
stage 31 (a kit dfrtp_1 on the step clock with stage 30 as its data) that
drives nothing else, and the slack is 0.061 ns at the slow corner and
0.096 ns at the fast corner. With the copy in place the separate buffer was
no longer needed and was taken out again, which gave 0.043 ns and 0.105 ns
(``flow``, run once outside CI with the step clock's gate at its final size).

Mode frames started too soon after the last frame
-------------------------------------------------

In the first pair frame bench with modes, the calibration frame started 120 ns
after the last compressive start and the first short-range frame 130 ns after
the calibration frame. Column a's short-range detection in step 2 then held
0.69 mV below the compressive one (``frame_pair`` at tt), against 0.5 mV,
while two short-range frames 300 ns apart agreed within 0.29 mV. The ramp and
the hold had 34 ns between the calibration frame's ramp_en falling and the
next pre-track. Every start in the frame benches now comes at least 300 ns
after the previous start or stop, as short-range operation specifies.

Step clock gate without an edge at ss_cold
------------------------------------------

With the window's copy of stage 31 and the nine calibration registers, the
step clock's gate, a dlclkp_1 in the RTL, drove 42 clock pins. In the pair's
frame bench at ss_cold the stages never set (no step0 edge in any frame) and
log_end rose only at stop, and the sequencer alone gave the same
(``seq_window`` record at ss_cold). The routed sequencer was not affected,
because the flow had always replaced the gate by a dlclkp_4. The RTL now
instantiates the dlclkp_4 itself, so the mapped netlist that the benches
simulate has the gate the flow gives it, and ``seq_window`` passes at ss_cold
with stage 1 set 1.11 ns after the shot edge.

A short-range detection that depended on the other column
---------------------------------------------------------

In the pair's frame bench column a's short-range detection in step 2 held
0.75 mV below its compressive detection in frame 3 at tt (1.13 mV at ff_hot),
against 0.5 mV. The two frames differed in column b, which detected in step 5
in frame 3 and missed in the short-range frame. The same bench run once at tt
outside CI with b detecting in step 5 in the short-range frame too gave
-0.105 mV, so the mode is not the cause. Column a's held value depends on what
column b does after a has sampled, which is crosstalk in the other direction
from the one that ``pair_log`` measures. The bench now repeats frame 3 in its
first short-range frame, so the mode is checked on its own, and prints the
crosstalk as late_crosstalk_mv, which ``python3 -m tac.bounds`` holds to the
review's 0.5 mV under the pending row ``pair_crosstalk``.

Step 1 photon ahead of det_en with the front end drawn
-------------------------------------------------------

The pair's first frame has column a's photon 1.7 ns after the shot edge, which
was past det_en rising at every corner on the schematic. With the front end
drawn, det_en rises 0.76 ns after arm at ss_cold, 1.68 ns after the shot edge,
and the photon came 0.03 ns before it (``frame_pair`` at ss_cold). det_en rose
and fell again within 0.47 ns, and hit stayed low. A photon before det_en
rises is outside the detection window by design, so the bench moves that
photon to 1.95 ns after the shot edge, and the datasheet states the start of
the window at each corner.

Calibration stop ahead of its stage line at a fast, hot, low-supply crossing
-----------------------------------------------------------------------------

The frame bench run once outside CI at the crossings ss_hot_lowvdd and
ff_hot_lowvdd (``frame`` in records/sweeps.toml, tac_core and tac_ramp drawn,
the front end from its schematic, records/results/frame.txt) failed one check
at ff_hot_lowvdd: det_en fell 0.083 ns before stage 5's line rose in the
calibration frame (cal_lag_ns = -0.083, against the bench's 0 to 1 ns). At
ss_hot_lowvdd it fell 0.158 ns after the line. The calibration stop and stage 5
are registers on the same step clock edge. The stage's output drives its ramp
line into tac_ramp and is slow to cross half the supply at 1.62 V, while the
stop reaches det_en through one nand and the front end's latch. With the front
end drawn, as the sign-off simulates it (records/frame_drawn.toml), its wiring
delays det_en: the lag is 0.336 ns at ss_hot_lowvdd. The same run at
ff_hot_lowvdd had not ended after an hour and is not recorded. No fix is made
yet. The case stays listed as ``cal_lag_crossing`` in signoff/pending. The
fix in view is to make the order certain rather than a race: a delay on the
calibration stop sized against the loaded stage line, checked against the 1 ns
upper bound at ss_cold.

With the latch-free frame gate (``Sequencer power over the limit as routed``)
the same record at commit 1334bcf gives cal_lag_ns = 0.088 at ff_hot_lowvdd
and 0.11 at ss_hot_lowvdd, with no failed check at either crossing, so the
case has left signoff/pending. The order still rests on the same race, now
won by 0.088 ns, and the delay in view above is not built.

SPAD busy at the shot blinded the frame
---------------------------------------

A SPAD that fired on an ambient photon 1.5 ns before the shot kept the frame
closed. Its return 20 ns after the shot was not converted, out held the floor
level, 59.7, 67.6 and 49.5 mV below the same return after a clean shot at tt,
ss_cold and ff_hot, and after a frame with no return hit stayed high from the
frame before (``ambient`` at commit 353d8e4, the whole converter with the
front end drawn). The front end alone gave the same at every corner
(``spadfe`` at commit 8d0dc15, nine failed checks). The enable latch's clear
side took fire_n as a level, so while the anode was still above the
threshold at arm it held q_n high and the latch fell back when the set pulse
ended. The hit register was clocked by det_en falling, and a frame whose
det_en never rose left hit as it was.

The photon path now clears the latch only while an avalanche is younger than
three long-channel inverter delays. fire is delayed to blank, which opens the
path as cal does, so a SPAD still held off at arm lets the frame open and the
first photon after its recharge drops det_en. The hit register is clocked by
the latch output q, which the set pulse raises in every frame even where the
latch cannot hold, so every frame ends with an edge and hit follows what the
frame sensed. The first drawing put the delay chain between the threshold
inverter and the hold-off stage, which lengthened the recharge lane and the
hold-off by 0.7 ns. The chain now follows the hold-off stage, and the hold-off
is 0.3 ns longer than before, from the load on fire. The extra load on q
slowed arm to det_en to 1.00 ns at ss_cold, so the set side's pfet is doubled,
which brings it back to 0.85 ns.

The ambient bench first compared the return after the ambient photon with the
same return in the first frame after the operating point, whose linear bias
is still recovering from the first pre-track, and read 0.50 to 0.93 mV. It now
takes its reference from a second clean frame, against which the first frame
differs by 0.01 to 0.11 mV and the return after the ambient photon by 0.23 to
0.79 mV (``ambient`` at commit ca8ef73).

Calibration at stage 0 is one more frame in which det_en never rises or rises
for less than half a nanosecond, because the calibration stop comes with arm.
With the register on det_en such a frame could not be relied on to set hit, so
the stage-0 code could be missing from the readout. With the register on q,
calibration at stage 0 sets hit at every corner (``spadfe`` and ``ambient``).

Pair frame bench stalled under KLU with the redrawn front end
-------------------------------------------------------------

With the redrawn front end the pair's frame bench at tt had not ended after
80 minutes, against 36 minutes before. The first 20 ns of the same deck took
over 900 s with KLU and 212 s with ngspice's default solver, against 262 s and
209 s with the earlier front end. The front end's schematic, its extraction
with the coupling capacitances left out, and each quarter of those
capacitances alone all ran in 212 to 259 s with KLU, so no single element is
at fault, and KLU cut the step to a few picoseconds from the first point. The
pair's frame bench was moved to the default solver, which in the first 150 ns
ran about 1.5 times slower than KLU with the earlier front end. In the
.ci/run of commit 4a28ebc it then ran past its 100 minutes at every corner,
so the pair's function and power rows were not measured. The single
converter's frame and ambient benches keep KLU and ended at every corner in
that run. KLU with a shunt of 1 Tohm on every node ran the first 20 ns in 198 s,
where a gmin of 1e-10 S did not help, so frame_pair now runs KLU with that
shunt, which leaks about 0.07 mV from the hold node over 2 us. In the project
CI's run of commit f0ec5a3 it ended in 3849, 3875 and 3908 s at tt, ff_hot and
ss_cold, under the full load of the other sign-offs, and the pair's function
and power rows passed at every corner.

Sequencer power over the limit with its cells extracted
--------------------------------------------------------

The frame bench first simulated the sequencer's kit cells from the kit's
plain netlists, which carry no junction areas and no wiring, and its power row
read 76.3 uW at tt. With each cell extracted by Magic from the kit's own
layout (commit ea0723f) the same row read 110.58 uW against the 90 uW limit
(``frame`` at tt), of which 64.87 uW on vddd. The sequencer alone
(``seq_energy`` deck) took 104.6 pJ from start to 90 ns after the shot, against
44.8 pJ from the plain netlists, and its free clock cost 13.0 uW with both
gates shut. Most of it was the 42 registers on the step clock through the 33
edges of the log window, although a stage changes only once a frame, and the
pre-track count, which went on being clocked through the window in its clear.

The stages now clock in four banks of eight. Each bank's gate opens two edges
before its first stage rises and shuts once its last stage has risen, so an
edge clocks one or two banks. The calibration registers have a gate that opens
only in calibration at a stage, and the count a gate that track_run opens only
in pre-track. With a dlclkp_1 for the step clock and for each bank, each gate
took 0.8 ns at the flow's slow corner, and the slack was -0.47 ns on the path
from the copy of stage 31 to log_end_n and -0.27 ns from stage 30 to that
copy. With dlclkp_2 bank gates the latter still missed by 2 ps, so the step
clock's gate and the bank gates are dlclkp_4, and a bank's enable is given two
periods, since its gate may open on either edge before its first stage. The
flow's slack is then 0.048 ns at the slow corner and 0.134 ns at the fast one,
and the sequencer takes 56.95 pJ (``seq_energy`` record at tt). The frame
bench's power row reads 87.55 uW at tt with no failed check (``frame`` at
commit cc76cf9).

Pair's first photon ahead of the window at ss_cold
--------------------------------------------------

With the sequencer's kit cells extracted (.ci/run of commit 59146c3), the
pair's frame bench failed 8 checks at ss_cold, all in column a's first frame,
and none at tt and ff_hot. Column a's anode crosses its threshold 1.90 ns
after the shot edge, and arm rose 1.38 ns after that edge, so det_en rose at
about 2.15 ns, after the avalanche. On the first 130 ns of that bench at
ss_cold alone, gclk came 0.40 ns after clk through the frame gate, a dlclkp_1
in the RTL, and arm 0.98 ns after gclk from its dfrtp_1, which drives both
front ends. The flow had always replaced the frame gate by a dlclkp_4, so the
simulated sequencer was slower than the routed one.

Three changes run there were not kept. A dlclkp_2 frame gate with a dfrtp_4
arm register brought det_en to 1.88 ns and a dlclkp_4 frame gate to 1.78 ns,
but with either the count lost its first edge and the shot came one period
late. Opening the count's gate through frame_en kept that edge but missed the
flow by 0.10 ns on start's path through frame_en to the frame gate, and a kit
or2_4 for frame_en with the count's gate opened by start or pretrack met the
flow (0.007 ns) but lost the edge again.

The edge was lost because every bench raised start on a falling clock edge,
1.0 ns after the rising one, while the constraints time start at most 0.4 ns
after it. track_run, which start sets and which opens the count's gate, came
1.05 ns after start, too late for that gate's latch before the first gated
edge once gclk came 0.28 ns after clk. The benches now raise start 0.3 ns
after a rising edge, inside that budget, and the shot is still the 15th edge
after start.

The RTL now instantiates the frame gate's dlclkp_4 and a kit register for
arm. On the first 130 ns alone, a dfrtp_4 raised arm 1.11 ns after the shot
edge at ss_cold, and both det_en 1.77 ns after it, ahead of stage 1's line at
1.88 ns and of the photon. The calibration registers' gate is a dlclkp_4 as
well, because cal_stop's path to fe_stop missed the flow's slow corner by
0.05 ns behind the dlclkp_2 once the netlist changed. In the .ci/run of
commit 3ad97b6 on a clean clone, the pair's frame bench still failed 4 checks
at ss_cold. Column a's hit rose 1.13 ns after its det_en fell, against 1 ns,
and both columns' det_en fell 1.03 ns after log_end in the short-range miss,
against 1 ns, with the nand2b_1 that merges the stops driving both front ends
(1.03 ns with the earlier netlist too, on one short-range frame alone).

The stop merge is now a nand2b_2, and arm comes from a dfrtp_2, which raises
det_en 0.01 ns sooner than the dfrtp_4 on arm's light load and leaves the
flow 0.077 ns of slack at the slow corner and 0.157 ns at the fast one. In
the .ci/run of commit 91f0afe on a clean clone, det_en rises 1.76 ns after
the shot edge in the pair at ss_cold and 1.72 ns in the single converter,
where it leads stage 1's line by 0.10 to 0.16 ns at tt, ss_cold and ff_hot, and
the short-range miss drops det_en 0.95 ns after log_end. The power row reads
89.42 uW at tt (vdda 45.71 uW, vddd 43.72 uW with the free clock's 13.95 uW).

Two checks still fail at ss_cold, both for column a's hit in the first
frame, which rises 1.12 ns after det_en falls. That photon comes 0.13 ns after
det_en rises, while the front end's arm set pulse still holds the enable
latch, so det_en falls at the photon but the latch output, which clocks the
hit register, falls only when the pulse ends. For every later photon hit
rises 0.93 to 0.98 ns after det_en at ss_cold in the same run. A dfrtp_2 in
place of the dfrtp_4 moved hit by 0.006 ns. Arm taken from a dlclkp_4 on
gclk, opened by shot, rose 0.55 ns after the shot edge and det_en 1.27 ns
after it on the first 130 ns alone. The set pulse then ended 0.10 ns before
that photon, and hit rose 0.95 ns after det_en fell. It was not built,
because it halves arm's pulse, which the logic bench holds to one clock
period, and makes arm a gated clock at an output, with which the flow was not
tried.

The ambient bench ran past its default 30 minutes at tt and ff_hot in the same
run, so its guard is 60 minutes, and the pair's frame bench, which took 79 to
86 minutes, has 150.

With the latch-free frame gate of the next section, det_en rises 1.60 ns
after the shot edge in the pair at ss_cold, that photon comes 0.27 ns after
it, and column a's hit rises 0.967 ns after det_en falls (.ci/run of commit
8b82b00 on a clean clone), 0.033 ns inside the bench's 1 ns. No check of the
pair fails at any corner, and the row has left signoff/pending.

Sequencer power over the limit as routed
----------------------------------------

The frame bench simulates the yosys mapping of the sequencer, 166 kit cells
each extracted from the kit's layout but with no wiring between them, and
without the cells that the flow adds for hold, drive and the ports. The
sequencer as the flow routes it (scripts/seq_routed.py, the final netlist's
cells extracted the same way and each routed net's wiring from OpenRCX at the
kit's nominal rules) put the power row at 93.58 uW at tt against 90 uW
(``power`` bench at commit dddfd6d, outside CI): vdda 45.71 uW and vddd 47.88
uW, of which 13.81 uW was the free clock with every gate shut. The ``power``
bench and its row now simulate the routed sequencer, and the frame bench's row
the mapping.

The free clock reached only the frame gate, a dlclkp_4, whose latch clock
inverters toggle on every edge of clk while the gate is shut, 27 fJ a period
(13.4 uW at 500 MHz and tt, the extracted cell alone in a test deck). A shut
and2, or2 or nor2 costs nothing, but is glitch-free only if its enable changes
while the clock alone sets the output (high for an or, low for an and). frame_en changes only while clk is
high (start comes at most 0.4 ns after a rising edge, track_run and ramp_run
just after gclk's), so the gate is an or-type one, gclk = clk | ~frame_en,
which rests high when shut. Should the close come after clk has fallen, gclk
rises once more, on which every register already holds its next value, as the
constraints already assumed for a close in the second period.

Three versions failed before the one kept.

- An or2b_4 with frame_en = start | stage_run | ~rst_n. abc took the enable
  from stage_run, which clears the 32 stages through one or2_0 in the mapping
  and took about 8 ns to rise at ss_cold in the frame_reset deck. On the
  pair's first 130 ns at ss_cold the enable sagged once start fell, gclk lost
  an edge and the shot came a period late. The enable is now an or4b_1 on
  start, track_run, ramp_run and rst_n.
- The same with the or4b_1 enable. The or2b's weak nor, whose rise ends gclk's
  high phase, left gclk high for 1.42 ns and low for 0.58 ns at ss_cold on a
  test load, and the first bank's clock low for 0.36 ns in the frame_reset
  deck, against the dfrtp_1's 0.55 ns at the slow Liberty corner; there stage
  1 was set and stage 8 never was. The flow had passed it, because it did not
  check pulse width. It now counts min pulse width violations at both corners,
  and the or2b_4 misses the slow corner's by up to 0.10 ns.
- A nor2b_4 and a clkinv_4 leave gclk low for 0.76 ns at ss_cold on a test
  load, but the flow's CTS step cloned the clkinv_4 beside each register, and
  the copies loaded the nor. The slow corner's fall latency to the copy of
  stage 31 was 1.87 ns, and 52 registers' low pulses failed. pre_cts.tcl now
  keeps the inverter whole and skips gclk_n.

The gate is open in reset, because gclk rests high while it is shut, and the
latches of the gates behind it take their enables only while gclk is low.

In the .ci/run of commit 8b82b00 on a clean clone the power row reads 80.60 uW
at tt with the sequencer as routed (vdda 45.71 uW, vddd 34.89 uW, of which
0.15 uW is the free clock), and the frame bench's row on the mapping 76.20 uW.
The flow's slack is 0.0964 ns at the slow corner and 0.1922 ns at the fast
one, with no violation, pulse width included. gclk rises about 0.1 ns sooner
after clk than through the dlclkp_4, so det_en rises 1.52 ns after the shot
edge at ss_cold in the single converter, 0.24 ns ahead of stage 1's line, and
no check of ``frame``, ``ambient`` or ``frame_pair`` fails at tt, ss_cold or
ff_hot.
