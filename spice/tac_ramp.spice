.subckt tac_ramp vdd vss pbias vbnc ramp_en
+ step0 step1 step2 step3 step4 step5 step6 step7
+ step8 step9 step10 step11 step12 step13 step14 step15
+ step16 step17 step18 step19 step20 step21 step22 step23
+ step24 step25 step26 step27 step28 step29 step30 step31
+ ramp

* log stage, the ramp current enters at its gate
* wide and short so it stays in weak inversion at full ramp (ic near 0.3 at ss_cold), drains shared in two fingers
xlog mid ramp vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascode wide enough to leave the log device 0.1 V of drain at full ramp
xcas ramp vbnc mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* floor, always on
* Three step units keep the floor time constant short with the larger hold node
* tracking. Each copies the step unit, l=2 as the bias diode, and the narrow
* cascode keeps the ramp drain small.
xmf1 floor1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcf1 ramp vss floor1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xmf2 floor2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcf2 ramp vss floor2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xmf3 floor3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcf3 ramp vss floor3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

* steps
xstep0 vdd vss pbias ramp_en step0 ramp tac_ramp_step
xstep1 vdd vss pbias ramp_en step1 ramp tac_ramp_step
xstep2 vdd vss pbias ramp_en step2 ramp tac_ramp_step
xstep3 vdd vss pbias ramp_en step3 ramp tac_ramp_step
xstep4 vdd vss pbias ramp_en step4 ramp tac_ramp_step
xstep5 vdd vss pbias ramp_en step5 ramp tac_ramp_step
xstep6 vdd vss pbias ramp_en step6 ramp tac_ramp_step
xstep7 vdd vss pbias ramp_en step7 ramp tac_ramp_step
xstep8 vdd vss pbias ramp_en step8 ramp tac_ramp_step
xstep9 vdd vss pbias ramp_en step9 ramp tac_ramp_step
xstep10 vdd vss pbias ramp_en step10 ramp tac_ramp_step
xstep11 vdd vss pbias ramp_en step11 ramp tac_ramp_step
xstep12 vdd vss pbias ramp_en step12 ramp tac_ramp_step
xstep13 vdd vss pbias ramp_en step13 ramp tac_ramp_step
xstep14 vdd vss pbias ramp_en step14 ramp tac_ramp_step
xstep15 vdd vss pbias ramp_en step15 ramp tac_ramp_step
xstep16 vdd vss pbias ramp_en step16 ramp tac_ramp_step
xstep17 vdd vss pbias ramp_en step17 ramp tac_ramp_step
xstep18 vdd vss pbias ramp_en step18 ramp tac_ramp_step
xstep19 vdd vss pbias ramp_en step19 ramp tac_ramp_step
xstep20 vdd vss pbias ramp_en step20 ramp tac_ramp_step
xstep21 vdd vss pbias ramp_en step21 ramp tac_ramp_step
xstep22 vdd vss pbias ramp_en step22 ramp tac_ramp_step
xstep23 vdd vss pbias ramp_en step23 ramp tac_ramp_step
xstep24 vdd vss pbias ramp_en step24 ramp tac_ramp_step
xstep25 vdd vss pbias ramp_en step25 ramp tac_ramp_step
xstep26 vdd vss pbias ramp_en step26 ramp tac_ramp_step
xstep27 vdd vss pbias ramp_en step27 ramp tac_ramp_step
xstep28 vdd vss pbias ramp_en step28 ramp tac_ramp_step
xstep29 vdd vss pbias ramp_en step29 ramp tac_ramp_step
xstep30 vdd vss pbias ramp_en step30 ramp tac_ramp_step
xstep31 vdd vss pbias ramp_en step31 ramp tac_ramp_step

* end dummies of the mirror row
* The pbias gate line runs on through them, so the outer units see the same
* neighbours as the rest. Their drains and sources sit on vdd.
xmd1 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tac_ramp

.subckt tac_ramp_step vdd vss pbias ramp_en step ramp

* mirror and its two cascodes
* the dump cascode copies the ramp cascode, so the mirror drain stays put when the unit is steered
xm unit pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr ramp on unit vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd vss dump unit vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

* edge cancel on the ramp
* The ramp cascode's gate falls over the whole supply as the unit turns on, and its drain overlap
* pulls the ramp down. This device has both ends on the ramp and its gate on the dump line, which
* rises as the cascode's gate falls, so it puts the charge back.
xcc ramp dump ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0651 as=0.0651 pd=0.73 ps=0.73

* on = nand(step, ramp_en), the ramp cascode conducts while it is low
* the pfets are long against leakage into the ramp at ff_hot
xpro on step vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xpre on ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xnro on step on_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre on_stack ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

* dump = not on, so the unit flows into the dump whenever it does not feed the ramp
* The mirror drain then never leaves saturation, and pbias sees no charge at the shot. The pfet is
* short and wide, because dump must rise close behind the cascode's gate for the cancel to land in
* time. With the drawn dump line a 0.42/0.35 pfet left the ramp up to 0.5 mV low just after an edge.
xpdo dump on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndo dump on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tac_ramp_step
