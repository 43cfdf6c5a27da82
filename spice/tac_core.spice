.subckt tac_core vdd vss vbnc plin plinc nbias ramp pretrack det_en log_end out

* log stage, the ramp current enters at its gate
xlog mid ramp vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* wide and short so it stays in weak inversion at 19.8 uA (ic near 0.3 at ss_cold); drains shared in two fingers
xcas ramp vbnc mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode wide enough to leave the log device 0.1 V of drain at full ramp
cw_ramp ramp vss 1.5f
* wire estimate

* sample switch and dummies
* the dummies have the switch's length at half its width, so each takes back half the channel charge and exactly the switch's overlap on its side
xsw ramp track hold vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdlog ramp trackb ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.06 as=0.06 pd=0.71 ps=0.71
xdhold hold trackb hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.06 as=0.06 pd=0.71 ps=0.71

* hold capacitor
* 20 fF nominal, sets kT/C and the droop
xhold hold vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
cw_hold hold vss 1f

* linear current, on for the whole frame
* thirteen copies of the bias diode in series give about 6 nA, sized for the hold node at cap high behind a follower gain of 0.88
xlinm1 ls1 plin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlinm2 ls2 plin ls1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlinm3 ls3 plin ls2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlinm4 ls4 plin ls3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlinm5 ls5 plin ls4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlinm6 ls6 plin ls5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlinm7 ls7 plin ls6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlinm8 ls8 plin ls7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlinm9 ls9 plin ls8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlinm10 ls10 plin ls9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlinm11 ls11 plin ls10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlinm12 ls12 plin ls11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlinm13 lsrc plin ls12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlinc steer plinc lsrc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42

* steering to hold or to the follower output
* the switch is twice the width of its dummies at the same length, so the dummies take back its channel charge at any held level
xshn steer hold_on hold vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.06 as=0.12 pd=0.71 ps=1.42
xshp steer hold_onb hold vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.06 as=0.12 pd=0.71 ps=1.42
xsdhn hold hold_onb hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
xsdhp hold hold_on hold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
xsdn steer dump_on out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.71 ps=1.42
xsdp steer dump_onb out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.71 ps=1.42
cw_steer steer vss 0.2f

* follower to the adc input
xfol vdd hold out vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=1.16 as=1.16 pd=16.58 ps=16.58
* native device, so the output stays near the hold node and clear of both rails at every corner
xfsink1 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfsink2 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two copies of the 1 uA reference device, 2 uA in all

* track = pretrack or (det_en and not log_end)
xi1p lendb log_end vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1n lendb log_end vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa1p nwin det_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa2p nwin lendb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa1n nwin det_en a1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.42
xa2n a1 lendb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.42 ps=2.26
xi2p pretb pretrack vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2n pretb pretrack vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt1p track nwin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt2p track pretb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt1n track nwin t1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.24 pd=3.94 ps=2.26
xt2n t1 pretb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.24 as=0.49 pd=2.26 ps=3.94
* wide pull-down opens the switch fast after det_en falls
xi3p trackb track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi3n trackb track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* lin = det_en and log_end
xl1p linb det_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl2p linb log_end vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl1n linb det_en l1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.42
xl2n l1 log_end vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.42 ps=2.26
xi4p lin linb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi4n lin linb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* steering phases, break before make
* both gates closed at once would join the follower output to the hold node, so the delayed copy of lin keeps them apart
xd1p lind1 lin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1n lind1 lin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2p lind lind1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2n lind lind1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh1p hold_onb lin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh2p hold_onb lind vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh1n hold_onb lin h1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.42
xh2n h1 lind vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.42 ps=2.26
xi5p hold_on hold_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi5n hold_on hold_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu1p u1 lin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.42
xu2p dump_on lind u1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.42 ps=2.26
xu1n dump_on lin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu2n dump_on lind vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi6p dump_onb dump_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi6n dump_onb dump_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends tac_core
