log device size survey
vdd vdd 0 {vdd}
vss vss 0 0
i1 vdd n1 dc 0.6u
x1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=2.3 as=2.3 pd=32 ps=32
i2 vdd n2 dc 0.6u
x2 n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=2.3 as=2.3 pd=32 ps=32
i3 vdd n3 dc 0.6u
x3 n3 n3 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=4.6 as=4.6 pd=64 ps=64
i4 vdd n4 dc 0.6u
x4 n4 n4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.3 as=2.3 pd=32 ps=32
i5 vdd n5 dc 0.6u
x5 n5 n5 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.25 ad=4.6 as=4.6 pd=64 ps=64
i6 vdd n6 dc 0.6u
x6 n6 n6 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=2.3 as=2.3 pd=32 ps=32
.control
op
print v(n1) v(n2) v(n3) v(n4) v(n5) v(n6)
alter i1 dc=19.8u
alter i2 dc=19.8u
alter i3 dc=19.8u
alter i4 dc=19.8u
alter i5 dc=19.8u
alter i6 dc=19.8u
op
print v(n1) v(n2) v(n3) v(n4) v(n5) v(n6)
.endc
.end
