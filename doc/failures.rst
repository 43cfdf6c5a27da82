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
