log cascode bias survey
vdd vdd 0 {vdd}
vss vss 0 0
.subckt stage vbc n vss
xc l vbc m vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl m l vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=2.3 as=2.3 pd=32 ps=32
vm l n 0
.ends
.subckt ref vbc vdd vss lref=4
ir vdd vbc dc 1u
xr vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={lref} ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
xr1 vb1 vdd vss ref lref=2
xr2 vb2 vdd vss ref lref=4
xr3 vb3 vdd vss ref lref=8
ia1 vdd a1 0.6u
ib1 vdd b1 19.8u
xa1 vb1 a1 vss stage
xb1 vb1 b1 vss stage
ia2 vdd a2 0.6u
ib2 vdd b2 19.8u
xa2 vb2 a2 vss stage
xb2 vb2 b2 vss stage
ia3 vdd a3 0.6u
ib3 vdd b3 19.8u
xa3 vb3 a3 vss stage
xb3 vb3 b3 vss stage
.control
op
print v(vb1) v(a1) v(xa1.m) v(b1) v(xb1.m)
print v(vb2) v(a2) v(xa2.m) v(b2) v(xb2.m)
print v(vb3) v(a3) v(xa3.m) v(b3) v(xb3.m)
.endc
.end
