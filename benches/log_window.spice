.subckt log_window vdrv pretrack log_end ramp_en
+ step0 step1 step2 step3 step4 step5 step6 step7
+ step8 step9 step10 step11 step12 step13 step14 step15
+ step16 step17 step18 step19 step20 step21 step22 step23
+ step24 step25 step26 step27 step28 step29 step30 step31

* frame controls, shot at 30 ns
vpre pretrack_in 0 pwl(0 {vdd} 30n {vdd} 30.3n 0)
vend log_end_in 0 pwl(0 {vdd} 30n {vdd} 30.3n 0 94n 0 94.3n {vdd})
vramp ramp_en_in 0 pwl(0 0 30n 0 30.3n {vdd} 96n {vdd} 96.3n 0)
xbpre pretrack_in 0 0 vdrv vdrv pretrack sky130_fd_sc_hd__buf_2
xbend log_end_in 0 0 vdrv vdrv log_end sky130_fd_sc_hd__buf_2
xbramp ramp_en_in 0 0 vdrv vdrv ramp_en sky130_fd_sc_hd__buf_2

* step k rises 2(k-1) ns after the shot, every stage clears after ramp_en
vs0 step0_in 0 pwl(0 0 30n 0 30.3n {vdd} 97n {vdd} 97.3n 0)
vs1 step1_in 0 pwl(0 0 32n 0 32.3n {vdd} 97n {vdd} 97.3n 0)
vs2 step2_in 0 pwl(0 0 34n 0 34.3n {vdd} 97n {vdd} 97.3n 0)
vs3 step3_in 0 pwl(0 0 36n 0 36.3n {vdd} 97n {vdd} 97.3n 0)
vs4 step4_in 0 pwl(0 0 38n 0 38.3n {vdd} 97n {vdd} 97.3n 0)
vs5 step5_in 0 pwl(0 0 40n 0 40.3n {vdd} 97n {vdd} 97.3n 0)
vs6 step6_in 0 pwl(0 0 42n 0 42.3n {vdd} 97n {vdd} 97.3n 0)
vs7 step7_in 0 pwl(0 0 44n 0 44.3n {vdd} 97n {vdd} 97.3n 0)
vs8 step8_in 0 pwl(0 0 46n 0 46.3n {vdd} 97n {vdd} 97.3n 0)
vs9 step9_in 0 pwl(0 0 48n 0 48.3n {vdd} 97n {vdd} 97.3n 0)
vs10 step10_in 0 pwl(0 0 50n 0 50.3n {vdd} 97n {vdd} 97.3n 0)
vs11 step11_in 0 pwl(0 0 52n 0 52.3n {vdd} 97n {vdd} 97.3n 0)
vs12 step12_in 0 pwl(0 0 54n 0 54.3n {vdd} 97n {vdd} 97.3n 0)
vs13 step13_in 0 pwl(0 0 56n 0 56.3n {vdd} 97n {vdd} 97.3n 0)
vs14 step14_in 0 pwl(0 0 58n 0 58.3n {vdd} 97n {vdd} 97.3n 0)
vs15 step15_in 0 pwl(0 0 60n 0 60.3n {vdd} 97n {vdd} 97.3n 0)
vs16 step16_in 0 pwl(0 0 62n 0 62.3n {vdd} 97n {vdd} 97.3n 0)
vs17 step17_in 0 pwl(0 0 64n 0 64.3n {vdd} 97n {vdd} 97.3n 0)
vs18 step18_in 0 pwl(0 0 66n 0 66.3n {vdd} 97n {vdd} 97.3n 0)
vs19 step19_in 0 pwl(0 0 68n 0 68.3n {vdd} 97n {vdd} 97.3n 0)
vs20 step20_in 0 pwl(0 0 70n 0 70.3n {vdd} 97n {vdd} 97.3n 0)
vs21 step21_in 0 pwl(0 0 72n 0 72.3n {vdd} 97n {vdd} 97.3n 0)
vs22 step22_in 0 pwl(0 0 74n 0 74.3n {vdd} 97n {vdd} 97.3n 0)
vs23 step23_in 0 pwl(0 0 76n 0 76.3n {vdd} 97n {vdd} 97.3n 0)
vs24 step24_in 0 pwl(0 0 78n 0 78.3n {vdd} 97n {vdd} 97.3n 0)
vs25 step25_in 0 pwl(0 0 80n 0 80.3n {vdd} 97n {vdd} 97.3n 0)
vs26 step26_in 0 pwl(0 0 82n 0 82.3n {vdd} 97n {vdd} 97.3n 0)
vs27 step27_in 0 pwl(0 0 84n 0 84.3n {vdd} 97n {vdd} 97.3n 0)
vs28 step28_in 0 pwl(0 0 86n 0 86.3n {vdd} 97n {vdd} 97.3n 0)
vs29 step29_in 0 pwl(0 0 88n 0 88.3n {vdd} 97n {vdd} 97.3n 0)
vs30 step30_in 0 pwl(0 0 90n 0 90.3n {vdd} 97n {vdd} 97.3n 0)
vs31 step31_in 0 pwl(0 0 92n 0 92.3n {vdd} 97n {vdd} 97.3n 0)
xbs0 step0_in 0 0 vdrv vdrv step0 sky130_fd_sc_hd__buf_2
xbs1 step1_in 0 0 vdrv vdrv step1 sky130_fd_sc_hd__buf_2
xbs2 step2_in 0 0 vdrv vdrv step2 sky130_fd_sc_hd__buf_2
xbs3 step3_in 0 0 vdrv vdrv step3 sky130_fd_sc_hd__buf_2
xbs4 step4_in 0 0 vdrv vdrv step4 sky130_fd_sc_hd__buf_2
xbs5 step5_in 0 0 vdrv vdrv step5 sky130_fd_sc_hd__buf_2
xbs6 step6_in 0 0 vdrv vdrv step6 sky130_fd_sc_hd__buf_2
xbs7 step7_in 0 0 vdrv vdrv step7 sky130_fd_sc_hd__buf_2
xbs8 step8_in 0 0 vdrv vdrv step8 sky130_fd_sc_hd__buf_2
xbs9 step9_in 0 0 vdrv vdrv step9 sky130_fd_sc_hd__buf_2
xbs10 step10_in 0 0 vdrv vdrv step10 sky130_fd_sc_hd__buf_2
xbs11 step11_in 0 0 vdrv vdrv step11 sky130_fd_sc_hd__buf_2
xbs12 step12_in 0 0 vdrv vdrv step12 sky130_fd_sc_hd__buf_2
xbs13 step13_in 0 0 vdrv vdrv step13 sky130_fd_sc_hd__buf_2
xbs14 step14_in 0 0 vdrv vdrv step14 sky130_fd_sc_hd__buf_2
xbs15 step15_in 0 0 vdrv vdrv step15 sky130_fd_sc_hd__buf_2
xbs16 step16_in 0 0 vdrv vdrv step16 sky130_fd_sc_hd__buf_2
xbs17 step17_in 0 0 vdrv vdrv step17 sky130_fd_sc_hd__buf_2
xbs18 step18_in 0 0 vdrv vdrv step18 sky130_fd_sc_hd__buf_2
xbs19 step19_in 0 0 vdrv vdrv step19 sky130_fd_sc_hd__buf_2
xbs20 step20_in 0 0 vdrv vdrv step20 sky130_fd_sc_hd__buf_2
xbs21 step21_in 0 0 vdrv vdrv step21 sky130_fd_sc_hd__buf_2
xbs22 step22_in 0 0 vdrv vdrv step22 sky130_fd_sc_hd__buf_2
xbs23 step23_in 0 0 vdrv vdrv step23 sky130_fd_sc_hd__buf_2
xbs24 step24_in 0 0 vdrv vdrv step24 sky130_fd_sc_hd__buf_2
xbs25 step25_in 0 0 vdrv vdrv step25 sky130_fd_sc_hd__buf_2
xbs26 step26_in 0 0 vdrv vdrv step26 sky130_fd_sc_hd__buf_2
xbs27 step27_in 0 0 vdrv vdrv step27 sky130_fd_sc_hd__buf_2
xbs28 step28_in 0 0 vdrv vdrv step28 sky130_fd_sc_hd__buf_2
xbs29 step29_in 0 0 vdrv vdrv step29 sky130_fd_sc_hd__buf_2
xbs30 step30_in 0 0 vdrv vdrv step30 sky130_fd_sc_hd__buf_2
xbs31 step31_in 0 0 vdrv vdrv step31 sky130_fd_sc_hd__buf_2
.ends log_window
