* column adc input, a kit transmission gate into a 250 fF sampling capacitor
* the gate is wide enough to settle in under 30 ns at ss_cold with out near 0.8 V
.subckt adc_input in sample vdd vss
xinvp sample_b sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgaten in sample top vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgatep in sample_b top vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcap top vss sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
.ends adc_input
