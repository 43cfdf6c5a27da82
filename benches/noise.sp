held-output noise of log and linear detections

* this is a .noise estimate. ngspice has no periodic noise analysis and its devices are silent in
* transient, so the sampled circuit is analysed at the operating points that the switch freezes.

* supplies and reference
* ibias carries an ac value only so that .noise has an input to name
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
ibias vdd ibias dc 1u ac 1

* control levels through kit buffers
vhigh high 0 {vdd}
vramp_en ramp_en_in 0 {vdd}
vlog_end log_end_in 0 0
vpretrack pretrack_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xbdet high 0 0 vdrv vdrv det_en sky130_fd_sc_hd__buf_2
xbsteps high 0 0 vdrv vdrv steps sky130_fd_sc_hd__buf_2
xbsample high 0 0 vdrv vdrv sample sky130_fd_sc_hd__buf_2
xbramp_en ramp_en_in 0 0 vdrv vdrv ramp_en sky130_fd_sc_hd__buf_2
xblog_end log_end_in 0 0 vdrv vdrv log_end sky130_fd_sc_hd__buf_2
xbpretrack pretrack_in 0 0 vdrv vdrv pretrack sky130_fd_sc_hd__buf_2

* converter with the adc input sampling out
xbias vdd 0 ibias vbnc plin pbias tac_bias
xramp vdd 0 pbias vbnc ramp_en
+ steps steps steps steps steps steps steps steps
+ steps steps steps steps steps steps steps steps
+ steps steps steps steps steps steps steps steps
+ steps steps steps steps steps steps steps steps
+ ramp tac_ramp
* plin reaches the core through a 0 V source, so that tf gives the gain from the line to the hold node
vplin plin plin_core 0
xcore vdd 0 plin_core ibias ramp track trackb ghold gdump out tac_core
xphase vdd 0 ibias pretrack det_en log_end track trackb ghold gdump tac_phase
xadc out sample vdd 0 adc_input

* known load on the hold node, 0.01 fF until the capacitance is measured
* The core's devices are renumbered once it is extracted, so the linear current is taken from the
* slope with and without this load rather than from a device by name.
cprobe xcore.hold 0 0.01f

.control
op
let supply = v(vdd)
set supply = "$&supply"

* tracking at full ramp, then at the floor
* the hold node is integrated from 1 Hz to 100 GHz, because the switch freezes all of its noise at
* the instant it opens. the held output is read at the adc capacitor over the same span, where the
* adc's own gate and 250 fF set the sampling bandwidth. tac/noise.py keeps only the follower, its
* sinks, their reference and the adc input from that listing.
noise v(xcore.hold) ibias dec 10 1 100g
set hold_full = "$&onoise_total"
noise v(xadc.top) ibias dec 10 1 100g 1
print all > held_full.txt
destroy all

alter vramp_en dc = 0
noise v(xcore.hold) ibias dec 10 1 100g
set hold_floor = "$&onoise_total"
noise v(xadc.top) ibias dec 10 1 100g 1
print all > held_floor.txt
destroy all

* linear current steered into the hold node
* pretrack keeps the switch closed so that the hold node has a level. its impedance from tf turns
* the linear source's noise there back into a current density, valid well below the node's pole.
alter vramp_en dc = $supply
alter vlog_end dc = $supply
op
tf v(xcore.hold) ibias
let hold_impedance = output_impedance_at_v(xcore.hold)
set hold_impedance = "$&hold_impedance"
tf v(xcore.hold) vplin
let plin_gain = transfer_function
set plin_gain = "$&plin_gain"
noise v(xcore.hold) ibias dec 5 10 10meg 1
setplot previous
set wr_vecnames
set wr_singlescale
wrdata linear.txt all
destroy all

* the bias block's noise on the linear source's gate line, read on that line
noise v(plin) ibias dec 5 10 10meg 1
setplot previous
wrdata plin.txt all
destroy all

* hold capacitance and follower gain in the linear phase
* pretrack falls at 2 ns and the linear current alone charges the hold node, once as it is and once
* with 20 fF more
save xcore.hold out
tran 1n 250n
meas tran hold_start find v(xcore.hold) at=50n
meas tran hold_end find v(xcore.hold) at=250n
meas tran out_start find v(out) at=50n
meas tran out_end find v(out) at=250n
let slope = (hold_end - hold_start) / 200n
let out_slope = (out_end - out_start) / 200n
set slope = "$&slope"
set out_slope = "$&out_slope"
alter cprobe c = 20.01f
tran 1n 250n
meas tran loaded_start find v(xcore.hold) at=50n
meas tran loaded_end find v(xcore.hold) at=250n
let loaded_slope = (loaded_end - loaded_start) / 200e-9
let hold_cap = 20e-15 * loaded_slope / ($slope - loaded_slope)
let linear_current = $slope * hold_cap

echo "hold_full_v = $hold_full" > scalars.txt
echo "hold_floor_v = $hold_floor" >> scalars.txt
echo "linear_current_a = $&linear_current" >> scalars.txt
echo "hold_impedance_ohm = $hold_impedance" >> scalars.txt
echo "plin_to_hold = $plin_gain" >> scalars.txt
echo "linear_slope_v_s = $slope" >> scalars.txt
echo "output_slope_v_s = $out_slope" >> scalars.txt
echo "end of run" >> scalars.txt
rusage totalcputime
.endc
.end
