* Tap buffers

.subckt tap_buffers tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ lo_tap0 lo_tap1 lo_tap2 lo_tap3 sample_out div_out vdd vss

* tap inverters, one on every stage
* The falling output starts both LO edges, so the pull-down is wide for matching and the pull-up small.
* About 7 fF on each ring node over a full swing at tt.
XMNT0 lo_tap0 tap0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT0 lo_tap0 tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT1 tap_bar1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT1 tap_bar1 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT2 tap_bar2 tap2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT2 tap_bar2 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT3 lo_tap1 tap3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT3 lo_tap1 tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT4 tap_bar4 tap4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT4 tap_bar4 tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT5 tap_bar5 tap5 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT5 tap_bar5 tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT6 lo_tap2 tap6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT6 lo_tap2 tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT7 tap_bar7 tap7 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT7 tap_bar7 tap7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT8 tap_bar8 tap8 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT8 tap_bar8 tap8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT9 lo_tap3 tap9 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT9 lo_tap3 tap9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT10 tap_bar10 tap10 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT10 tap_bar10 tap10 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT11 tap_bar11 tap11 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT11 tap_bar11 tap11 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummy loads on the other taps
* Each copies an LO tap's load: the start inverter, then the NAND inputs and the auxiliary buffer as one
* inverter, so every tap inverter drives the same load.
XMNS1d dummy_start1 tap_bar1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPS1d dummy_start1 tap_bar1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.33 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND1 dummy_out1 tap_bar1 vss vss sky130_fd_pr__nfet_01v8 w=11.68 l=0.15 ad=3.387 as=3.387 pd=23.94 ps=23.94
XMPD1 dummy_out1 tap_bar1 vdd vdd sky130_fd_pr__pfet_01v8 w=11.04 l=0.15 ad=3.202 as=3.202 pd=22.66 ps=22.66
XMNS2d dummy_start2 tap_bar2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPS2d dummy_start2 tap_bar2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.33 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND2 dummy_out2 tap_bar2 vss vss sky130_fd_pr__nfet_01v8 w=11.68 l=0.15 ad=3.387 as=3.387 pd=23.94 ps=23.94
XMPD2 dummy_out2 tap_bar2 vdd vdd sky130_fd_pr__pfet_01v8 w=11.04 l=0.15 ad=3.202 as=3.202 pd=22.66 ps=22.66
XMNS4d dummy_start4 tap_bar4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPS4d dummy_start4 tap_bar4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.33 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND4 dummy_out4 tap_bar4 vss vss sky130_fd_pr__nfet_01v8 w=11.68 l=0.15 ad=3.387 as=3.387 pd=23.94 ps=23.94
XMPD4 dummy_out4 tap_bar4 vdd vdd sky130_fd_pr__pfet_01v8 w=11.04 l=0.15 ad=3.202 as=3.202 pd=22.66 ps=22.66
XMNS5d dummy_start5 tap_bar5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPS5d dummy_start5 tap_bar5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.33 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND5 dummy_out5 tap_bar5 vss vss sky130_fd_pr__nfet_01v8 w=11.68 l=0.15 ad=3.387 as=3.387 pd=23.94 ps=23.94
XMPD5 dummy_out5 tap_bar5 vdd vdd sky130_fd_pr__pfet_01v8 w=11.04 l=0.15 ad=3.202 as=3.202 pd=22.66 ps=22.66
XMNS7d dummy_start7 tap_bar7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPS7d dummy_start7 tap_bar7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.33 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND7 dummy_out7 tap_bar7 vss vss sky130_fd_pr__nfet_01v8 w=11.68 l=0.15 ad=3.387 as=3.387 pd=23.94 ps=23.94
XMPD7 dummy_out7 tap_bar7 vdd vdd sky130_fd_pr__pfet_01v8 w=11.04 l=0.15 ad=3.202 as=3.202 pd=22.66 ps=22.66
XMNS8d dummy_start8 tap_bar8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPS8d dummy_start8 tap_bar8 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.33 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND8 dummy_out8 tap_bar8 vss vss sky130_fd_pr__nfet_01v8 w=11.68 l=0.15 ad=3.387 as=3.387 pd=23.94 ps=23.94
XMPD8 dummy_out8 tap_bar8 vdd vdd sky130_fd_pr__pfet_01v8 w=11.04 l=0.15 ad=3.202 as=3.202 pd=22.66 ps=22.66
XMNS10d dummy_start10 tap_bar10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPS10d dummy_start10 tap_bar10 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.33 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND10 dummy_out10 tap_bar10 vss vss sky130_fd_pr__nfet_01v8 w=11.68 l=0.15 ad=3.387 as=3.387 pd=23.94 ps=23.94
XMPD10 dummy_out10 tap_bar10 vdd vdd sky130_fd_pr__pfet_01v8 w=11.04 l=0.15 ad=3.202 as=3.202 pd=22.66 ps=22.66
XMNS11d dummy_start11 tap_bar11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPS11d dummy_start11 tap_bar11 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.33 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND11 dummy_out11 tap_bar11 vss vss sky130_fd_pr__nfet_01v8 w=11.68 l=0.15 ad=3.387 as=3.387 pd=23.94 ps=23.94
XMPD11 dummy_out11 tap_bar11 vdd vdd sky130_fd_pr__pfet_01v8 w=11.04 l=0.15 ad=3.202 as=3.202 pd=22.66 ps=22.66

* auxiliary buffers on the LO taps
* All four are the sampler gate, so the LO taps carry equal loads.
* Sized for the sampler's 45 fF while it tracks, so the sampled edge rises at about 8 V/ns at mid-rail.
XMNS0 sample_out lo_tap0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPS0 sample_out lo_tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.04 l=0.15 ad=0.882 as=0.882 pd=6.66 ps=6.66
XMNS1 aux_out1 lo_tap1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPS1 aux_out1 lo_tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.04 l=0.15 ad=0.882 as=0.882 pd=6.66 ps=6.66
XMNS2 divider_in lo_tap2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPS2 divider_in lo_tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.04 l=0.15 ad=0.882 as=0.882 pd=6.66 ps=6.66
XMNS3 aux_out3 lo_tap3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPS3 aux_out3 lo_tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.04 l=0.15 ad=0.882 as=0.882 pd=6.66 ps=6.66

* dummy buffer loads, 45 fF like the tracking sampler and its wire
XC1 aux_out1 vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XC3 aux_out3 vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6

* divider buffer
* The cap makes up the 45 fF that the sampler buffer drives on tap 0, and two inverters restore fast edges for the divider.
XC2 divider_in vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XMNV1 divider_mid divider_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPV1 divider_mid divider_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNV2 div_out divider_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPV2 div_out divider_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* wire to the LO buffers, about 40 um of met2
Clo0 lo_tap0 vss 4f
Clo1 lo_tap1 vss 4f
Clo2 lo_tap2 vss 4f
Clo3 lo_tap3 vss 4f
* wire to the dummy loads, matched to the LO buffer wires
Cd1 tap_bar1 vss 4f
Cd2 tap_bar2 vss 4f
Cd4 tap_bar4 vss 4f
Cd5 tap_bar5 vss 4f
Cd7 tap_bar7 vss 4f
Cd8 tap_bar8 vss 4f
Cd10 tap_bar10 vss 4f
Cd11 tap_bar11 vss 4f
* wire to the sampler, about 30 um of met1
Csample sample_out vss 3f
* wire to the divider, about 60 um of met2
Cdiv div_out vss 5f
.ends tap_buffers
