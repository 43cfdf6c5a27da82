follower candidates over the held range
vdd vdd 0 {vdd}
vss vss 0 0
vin hold 0 dc 0.5
* pfet_01v8_lvt, n-well tied to source
ip1 vdd outp1 dc 1u
xp1 vss hold outp1 outp1 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.2 as=1.2 pd=16.6 ps=16.6
* pfet_01v8 plain, for reference
ip2 vdd outp2 dc 1u
xp2 vss hold outp2 outp2 sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=1.2 as=1.2 pd=16.6 ps=16.6
* nfet_01v8_lvt, isolated p-well tied to source
in1 outn1 vss dc 1u
xn1 vdd hold outn1 outn1 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=1.2 as=1.2 pd=16.6 ps=16.6
* native nfet_03v3_nvt, body at substrate
in2 outn2 vss dc 1u
xn2 vdd hold outn2 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=1.2 as=1.2 pd=16.6 ps=16.6
* nfet_01v8_lvt, body at substrate
in3 outn3 vss dc 1u
xn3 vdd hold outn3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=1.2 as=1.2 pd=16.6 ps=16.6
.dc vin 0.3 1.1 0.1
.control
run
print v(hold) v(outp1) v(outp2) v(outn1) v(outn2) v(outn3)
.endc
.end
