* Loop filter

.subckt loop_filter vtune preset vpreset vdd vss
* series resistor, 22 kohm: with the ring's Kv/f of 0.3 to 0.65 per volt the bandwidth stays under 4 MHz
* same width as the transconductor's degeneration, so Gm R is a ratio
XR1 vtune n1 vss sky130_fd_pr__res_high_po w=0.35 l=21.23

* C1, 20 pF in four units, zero at 0.36 MHz
XC1A n1 vss sky130_fd_pr__cap_mim_m3_1 w=49.8 l=49.8
XC1B n1 vss sky130_fd_pr__cap_mim_m3_1 w=49.8 l=49.8
XC1C n1 vss sky130_fd_pr__cap_mim_m3_1 w=49.8 l=49.8
XC1D n1 vss sky130_fd_pr__cap_mim_m3_1 w=49.8 l=49.8

* C2, 0.8 pF: third pole at 9.4 MHz with R
XC2 vtune vss sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8

* preset complement
XMNI preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPI preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* preset switch, a few kohm against R; L=0.3 keeps the off leakage in the fA to pA range
XMNS vtune preset vpreset vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPS vtune preset_b vpreset vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends
