* Extracted gate with the schematic's ports, for the gate ratio tests

.subckt pulse_gate in out crit reset fire fb fb_b idle vtune band_b0 band_b1 band_b2
+ band_b3 band_b4 band_b5 vdd vss
X0 out crit vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
C0 out vss 1.5f
.ends
