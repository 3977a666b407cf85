* LO buffers

.subckt lo_buffers lo_tap0 lo_tap1 lo_tap2 lo_tap3 trim0 trim1 trim2 trim3 trim4 trim5 lo0 lo1 lo2 lo3 vdd vss

* LO0 chain, tapered by about 4
* first stage, small to spare the tap inverter
XMNA0 lo_mid0 lo_tap0 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMPA0 lo_mid0 lo_tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* second stage
XMNB0 lo_pre0 lo_mid0 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMPB0 lo_pre0 lo_mid0 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.17 as=2.17 pd=15.6 ps=15.6
* output stage for 100 fF, pull-up 2.7x for equal edges
XMNC0 lo0 lo_pre0 vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.59 as=1.59 pd=11.6 ps=11.6 m=2
XMPC0 lo0 lo_pre0 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.17 as=2.17 pd=15.6 ps=15.6 m=4

* LO1 chain
XMNA1 lo_mid1 lo_tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMPA1 lo_mid1 lo_tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNB1 lo_pre1 lo_mid1 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMPB1 lo_pre1 lo_mid1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.17 as=2.17 pd=15.6 ps=15.6
XMNC1 lo1 lo_pre1 vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.59 as=1.59 pd=11.6 ps=11.6 m=2
XMPC1 lo1 lo_pre1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.17 as=2.17 pd=15.6 ps=15.6 m=4

* LO2 chain
XMNA2 lo_mid2 lo_tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMPA2 lo_mid2 lo_tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNB2 lo_pre2 lo_mid2 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMPB2 lo_pre2 lo_mid2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.17 as=2.17 pd=15.6 ps=15.6
XMNC2 lo2 lo_pre2 vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.59 as=1.59 pd=11.6 ps=11.6 m=2
XMPC2 lo2 lo_pre2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.17 as=2.17 pd=15.6 ps=15.6 m=4

* LO3 chain
XMNA3 lo_mid3 lo_tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMPA3 lo_mid3 lo_tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNB3 lo_pre3 lo_mid3 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMPB3 lo_pre3 lo_mid3 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.17 as=2.17 pd=15.6 ps=15.6
XMNC3 lo3 lo_pre3 vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.59 as=1.59 pd=11.6 ps=11.6 m=2
XMPC3 lo3 lo_pre3 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.17 as=2.17 pd=15.6 ps=15.6 m=4

* wire to the gap detector, about 30 um of met2
Cw0 lo0 vss 3f
Cw1 lo1 vss 3f
Cw2 lo2 vss 3f
Cw3 lo3 vss 3f
.ends lo_buffers
