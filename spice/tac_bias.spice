.subckt tac_bias vdd vss ibias vbnc plin pbias

* reference
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long l for matching, every nfet copy uses this unit. its gate is also the nbias line of the core and the front end
cw_ibias ibias vss 2f
* wire estimate

* pfet mirror from the reference
xpn pmir ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long l for matching

* ramp mirror gate, a step unit of 0.52 uA at tt
* three stacks of five reference units in series give 3/5 of ibias
xpb1 pbias ibias vss tac_bias_fifth
xpb2 pbias ibias vss tac_bias_fifth
xpb3 pbias ibias vss tac_bias_fifth
xpbd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_pbias pbias vss 10f

* log cascode gate
xcp vbnc pmir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long narrow diode puts the log device drain near 0.1 V at full ramp and leaves the cascode 0.12 V at the ff_hot floor

* linear current reference, 0.1 uA
xln1 plin ibias ln1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln2 ln1 ibias ln2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln3 ln2 ibias ln3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln4 ln3 ibias ln4 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln5 ln4 ibias ln5 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln6 ln5 ibias ln6 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln7 ln6 ibias ln7 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln8 ln7 ibias ln8 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln9 ln8 ibias ln9 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln10 ln9 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ten reference units in series sink a tenth of ibias at every corner
xld plin plin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* unit of the core's series mirror
.ends tac_bias

.subckt tac_bias_fifth drain gate vss
xu1 drain gate s1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2 s1 gate s2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3 s2 gate s3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4 s3 gate s4 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5 s4 gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tac_bias_fifth
