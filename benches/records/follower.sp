follower of tac_core over the held range
vdd vdd 0 {vdd}
ibias vdd nbias 1u
xref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vin hold 0 dc 0.5

* as in tac_core
xfol vdd hold out 0 sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=1.16 as=1.16 pd=16.58 ps=16.58
xfsink1 out nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfsink2 out nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.dc vin 0.2 1.3 0.01
.control
run
let gain = deriv(v(out))
meas dc out_low find v(out) at=0.4
meas dc out_high find v(out) at=1.2
meas dc gain_low find gain at=0.4
meas dc gain_mid find gain at=0.8
meas dc gain_high find gain at=1.2
meas dc sink_low find i(vdd) at=0.4
meas dc sink_high find i(vdd) at=1.2
let sink_ratio = sink_high / sink_low
echo "out_at_0v4 = $&out_low"
echo "out_at_1v2 = $&out_high"
echo "gain_at_0v4 = $&gain_low"
echo "gain_at_0v8 = $&gain_mid"
echo "gain_at_1v2 = $&gain_high"
echo "sink_ratio_1v2_to_0v4 = $&sink_ratio"
.endc
.end
