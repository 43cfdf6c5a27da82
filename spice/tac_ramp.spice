.subckt tac_ramp vdd vss pbias pcasc ramp_en
+ step0 step1 step2 step3 step4 step5 step6 step7
+ step8 step9 step10 step11 step12 step13 step14 step15
+ step16 step17 step18 step19 step20 step21 step22 step23
+ step24 step25 step26 step27 step28 step29 step30 step31
+ ramp

* pcasc is not used, every cascode gate is driven to vss when on

* floor
xmf nf pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ long l for matching, same as the reference
xcf ramp vss nf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ narrow for a small ramp drain, l keeps vth above the ramp top

* step 0
xm0 n0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ long l for matching
xcr0 ramp on0 n0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ drain shared with the neighbour
xcd0 vss off0 n0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ same as the ramp cascode, so the mirror drain stays put
* ramp cascode on for step and ramp_en
xpro0 on0 step0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ l against leakage at ff_hot
xpre0 on0 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro0 on0 step0 xr0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum
xnre0 xr0 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
* dump cascode on for ramp_en while the ramp cascode is off
xpdo0 off0 on0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde0 off0 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo0 off0 on0 xd0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde0 xd0 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step0 step0 vss 5f $ wire estimate

* step 1
xm1 n1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr1 ramp on1 n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd1 vss off1 n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro1 on1 step1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre1 on1 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro1 on1 step1 xr1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre1 xr1 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo1 off1 on1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde1 off1 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo1 off1 on1 xd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde1 xd1 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step1 step1 vss 5f $ wire estimate

* step 2
xm2 n2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr2 ramp on2 n2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd2 vss off2 n2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro2 on2 step2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre2 on2 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro2 on2 step2 xr2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre2 xr2 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo2 off2 on2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde2 off2 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo2 off2 on2 xd2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde2 xd2 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step2 step2 vss 5f $ wire estimate

* step 3
xm3 n3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr3 ramp on3 n3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd3 vss off3 n3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro3 on3 step3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre3 on3 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro3 on3 step3 xr3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre3 xr3 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo3 off3 on3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde3 off3 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo3 off3 on3 xd3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde3 xd3 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step3 step3 vss 5f $ wire estimate

* step 4
xm4 n4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr4 ramp on4 n4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd4 vss off4 n4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro4 on4 step4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre4 on4 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro4 on4 step4 xr4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre4 xr4 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo4 off4 on4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde4 off4 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo4 off4 on4 xd4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde4 xd4 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step4 step4 vss 5f $ wire estimate

* step 5
xm5 n5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr5 ramp on5 n5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd5 vss off5 n5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro5 on5 step5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre5 on5 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro5 on5 step5 xr5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre5 xr5 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo5 off5 on5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde5 off5 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo5 off5 on5 xd5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde5 xd5 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step5 step5 vss 5f $ wire estimate

* step 6
xm6 n6 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr6 ramp on6 n6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd6 vss off6 n6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro6 on6 step6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre6 on6 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro6 on6 step6 xr6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre6 xr6 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo6 off6 on6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde6 off6 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo6 off6 on6 xd6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde6 xd6 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step6 step6 vss 5f $ wire estimate

* step 7
xm7 n7 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr7 ramp on7 n7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd7 vss off7 n7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro7 on7 step7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre7 on7 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro7 on7 step7 xr7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre7 xr7 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo7 off7 on7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde7 off7 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo7 off7 on7 xd7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde7 xd7 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step7 step7 vss 5f $ wire estimate

* step 8
xm8 n8 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr8 ramp on8 n8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd8 vss off8 n8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro8 on8 step8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre8 on8 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro8 on8 step8 xr8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre8 xr8 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo8 off8 on8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde8 off8 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo8 off8 on8 xd8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde8 xd8 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step8 step8 vss 5f $ wire estimate

* step 9
xm9 n9 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr9 ramp on9 n9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd9 vss off9 n9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro9 on9 step9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre9 on9 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro9 on9 step9 xr9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre9 xr9 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo9 off9 on9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde9 off9 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo9 off9 on9 xd9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde9 xd9 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step9 step9 vss 5f $ wire estimate

* step 10
xm10 n10 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr10 ramp on10 n10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd10 vss off10 n10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro10 on10 step10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre10 on10 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro10 on10 step10 xr10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre10 xr10 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo10 off10 on10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde10 off10 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo10 off10 on10 xd10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde10 xd10 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step10 step10 vss 5f $ wire estimate

* step 11
xm11 n11 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr11 ramp on11 n11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd11 vss off11 n11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro11 on11 step11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre11 on11 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro11 on11 step11 xr11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre11 xr11 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo11 off11 on11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde11 off11 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo11 off11 on11 xd11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde11 xd11 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step11 step11 vss 5f $ wire estimate

* step 12
xm12 n12 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr12 ramp on12 n12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd12 vss off12 n12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro12 on12 step12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre12 on12 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro12 on12 step12 xr12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre12 xr12 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo12 off12 on12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde12 off12 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo12 off12 on12 xd12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde12 xd12 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step12 step12 vss 5f $ wire estimate

* step 13
xm13 n13 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr13 ramp on13 n13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd13 vss off13 n13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro13 on13 step13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre13 on13 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro13 on13 step13 xr13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre13 xr13 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo13 off13 on13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde13 off13 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo13 off13 on13 xd13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde13 xd13 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step13 step13 vss 5f $ wire estimate

* step 14
xm14 n14 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr14 ramp on14 n14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd14 vss off14 n14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro14 on14 step14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre14 on14 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro14 on14 step14 xr14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre14 xr14 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo14 off14 on14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde14 off14 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo14 off14 on14 xd14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde14 xd14 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step14 step14 vss 5f $ wire estimate

* step 15
xm15 n15 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr15 ramp on15 n15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd15 vss off15 n15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro15 on15 step15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre15 on15 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro15 on15 step15 xr15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre15 xr15 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo15 off15 on15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde15 off15 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo15 off15 on15 xd15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde15 xd15 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step15 step15 vss 5f $ wire estimate

* step 16
xm16 n16 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr16 ramp on16 n16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd16 vss off16 n16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro16 on16 step16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre16 on16 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro16 on16 step16 xr16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre16 xr16 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo16 off16 on16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde16 off16 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo16 off16 on16 xd16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde16 xd16 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step16 step16 vss 5f $ wire estimate

* step 17
xm17 n17 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr17 ramp on17 n17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd17 vss off17 n17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro17 on17 step17 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre17 on17 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro17 on17 step17 xr17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre17 xr17 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo17 off17 on17 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde17 off17 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo17 off17 on17 xd17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde17 xd17 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step17 step17 vss 5f $ wire estimate

* step 18
xm18 n18 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr18 ramp on18 n18 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd18 vss off18 n18 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro18 on18 step18 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre18 on18 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro18 on18 step18 xr18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre18 xr18 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo18 off18 on18 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde18 off18 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo18 off18 on18 xd18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde18 xd18 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step18 step18 vss 5f $ wire estimate

* step 19
xm19 n19 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr19 ramp on19 n19 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd19 vss off19 n19 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro19 on19 step19 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre19 on19 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro19 on19 step19 xr19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre19 xr19 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo19 off19 on19 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde19 off19 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo19 off19 on19 xd19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde19 xd19 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step19 step19 vss 5f $ wire estimate

* step 20
xm20 n20 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr20 ramp on20 n20 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd20 vss off20 n20 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro20 on20 step20 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre20 on20 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro20 on20 step20 xr20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre20 xr20 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo20 off20 on20 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde20 off20 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo20 off20 on20 xd20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde20 xd20 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step20 step20 vss 5f $ wire estimate

* step 21
xm21 n21 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr21 ramp on21 n21 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd21 vss off21 n21 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro21 on21 step21 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre21 on21 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro21 on21 step21 xr21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre21 xr21 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo21 off21 on21 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde21 off21 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo21 off21 on21 xd21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde21 xd21 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step21 step21 vss 5f $ wire estimate

* step 22
xm22 n22 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr22 ramp on22 n22 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd22 vss off22 n22 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro22 on22 step22 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre22 on22 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro22 on22 step22 xr22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre22 xr22 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo22 off22 on22 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde22 off22 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo22 off22 on22 xd22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde22 xd22 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step22 step22 vss 5f $ wire estimate

* step 23
xm23 n23 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr23 ramp on23 n23 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd23 vss off23 n23 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro23 on23 step23 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre23 on23 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro23 on23 step23 xr23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre23 xr23 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo23 off23 on23 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde23 off23 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo23 off23 on23 xd23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde23 xd23 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step23 step23 vss 5f $ wire estimate

* step 24
xm24 n24 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr24 ramp on24 n24 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd24 vss off24 n24 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro24 on24 step24 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre24 on24 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro24 on24 step24 xr24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre24 xr24 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo24 off24 on24 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde24 off24 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo24 off24 on24 xd24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde24 xd24 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step24 step24 vss 5f $ wire estimate

* step 25
xm25 n25 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr25 ramp on25 n25 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd25 vss off25 n25 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro25 on25 step25 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre25 on25 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro25 on25 step25 xr25 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre25 xr25 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo25 off25 on25 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde25 off25 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo25 off25 on25 xd25 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde25 xd25 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step25 step25 vss 5f $ wire estimate

* step 26
xm26 n26 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr26 ramp on26 n26 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd26 vss off26 n26 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro26 on26 step26 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre26 on26 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro26 on26 step26 xr26 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre26 xr26 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo26 off26 on26 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde26 off26 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo26 off26 on26 xd26 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde26 xd26 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step26 step26 vss 5f $ wire estimate

* step 27
xm27 n27 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr27 ramp on27 n27 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd27 vss off27 n27 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro27 on27 step27 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre27 on27 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro27 on27 step27 xr27 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre27 xr27 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo27 off27 on27 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde27 off27 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo27 off27 on27 xd27 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde27 xd27 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step27 step27 vss 5f $ wire estimate

* step 28
xm28 n28 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr28 ramp on28 n28 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd28 vss off28 n28 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro28 on28 step28 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre28 on28 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro28 on28 step28 xr28 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre28 xr28 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo28 off28 on28 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde28 off28 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo28 off28 on28 xd28 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde28 xd28 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step28 step28 vss 5f $ wire estimate

* step 29
xm29 n29 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr29 ramp on29 n29 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd29 vss off29 n29 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro29 on29 step29 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre29 on29 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro29 on29 step29 xr29 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre29 xr29 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo29 off29 on29 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde29 off29 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo29 off29 on29 xd29 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde29 xd29 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step29 step29 vss 5f $ wire estimate

* step 30
xm30 n30 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr30 ramp on30 n30 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd30 vss off30 n30 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro30 on30 step30 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre30 on30 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro30 on30 step30 xr30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre30 xr30 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo30 off30 on30 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde30 off30 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo30 off30 on30 xd30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde30 xd30 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step30 step30 vss 5f $ wire estimate

* step 31
xm31 n31 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xcr31 ramp on31 n31 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcd31 vss off31 n31 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpro31 on31 step31 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpre31 on31 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnro31 on31 step31 xr31 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnre31 xr31 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpdo31 off31 on31 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpde31 off31 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xndo31 off31 on31 xd31 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnde31 xd31 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
cw_step31 step31 vss 5f $ wire estimate

cw_ramp_en ramp_en vss 15f $ wire estimate
cw_ramp ramp vss 3f $ wire estimate
.ends
