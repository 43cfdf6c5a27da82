log device dc sweep
* nfet_01v8 log device, diode connected through its cascode, over the ramp current
* floor of three 0.6 uA units, full ramp 35 units
vdd vdd 0 {vdd}
iramp vdd lognode dc 1u
xcas lognode vbc mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xlog mid lognode vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=2.32 as=2.32 pd=32.58 ps=32.58
vss vss 0 0
vbc vbc 0 {vdd}
.dc iramp 0.3u 22u 0.1u
.control
run
let vl = v(lognode)
let vm = v(mid)
meas dc v_floor find vl at=1.8u
meas dc v_step1 find vl at=2.4u
meas dc v_full find vl at=21u
meas dc vmid_full find vm at=21u
meas dc vmid_floor find vm at=1.8u
let slope = (v_full - v_floor)/ln(21/1.8)
echo "v_floor = $&v_floor"
echo "v_step1 = $&v_step1"
echo "v_full = $&v_full"
echo "vmid_floor = $&vmid_floor"
echo "vmid_full = $&vmid_full"
let nut = slope*1000
echo "slope_mv = $&nut"
.endc
.end
