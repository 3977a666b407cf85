* LO non-overlap stage

.subckt lo_buffers lo_tap0 lo_tap1 lo_tap2 lo_tap3 trim0 trim1 trim2 trim3 trim4 trim5 lo0 lo1 lo2 lo3 vdd vss

* LOi = tap(3i) and not tap(3i+3). lo_tap falls on its ring tap's rising edge. The edge on lo_tap(i+1)
* ends LOi through one NAND and starts LO(i+1) through the start inverter and the other NAND, so the gap
* is the start inverter's delay less what the trim adds to the pull-down node.

* LO0, from lo_tap0 and lo_tap1
* start inverter, its delay is the untrimmed gap; long pull-up for matching
XMSN0 start0 lo_tap0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSP0 start0 lo_tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.33 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull-up drive, NAND of start and the next tap; start's device sits next to the output
XMUA0 pull_up0 start0 pull_up_stack0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUB0 pull_up_stack0 lo_tap1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUPA0 pull_up0 start0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUPB0 pull_up0 lo_tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-down drive, the same NAND with a strong pull-up, since its rise ends LO0
* The 6 um stack grounds the node within the shortest LO high time at code 63.
XMDA0 pull_down0 start0 pull_down_stack0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDB0 pull_down_stack0 lo_tap1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDPA0 pull_down0 start0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDPB0 pull_down0 lo_tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* trim, binary PMOS gate capacitors on the pull-down node
* A trim bit high lets the channel form below vdd less |Vtp|, so it slows the rise that ends LO0 and
* hardly the fall. A higher code gives a shorter gap, about 0.8 ps a step at tt.
XMT0_0 trim0 pull_down0 trim0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_1 trim1 pull_down0 trim1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2
XMT0_2 trim2 pull_down0 trim2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4
XMT0_3 trim3 pull_down0 trim3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
XMT0_4 trim4 pull_down0 trim4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XMT0_5 trim5 pull_down0 trim5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32
* output for 100 fF, split gates so that the trim acts on the end of LO0 alone
XMON0 lo0 pull_down0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMOP0 lo0 pull_up0 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58

* LO1, from lo_tap1 and lo_tap2
* start inverter
XMSN1 start1 lo_tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSP1 start1 lo_tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.33 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull-up drive
XMUA1 pull_up1 start1 pull_up_stack1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUB1 pull_up_stack1 lo_tap2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUPA1 pull_up1 start1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUPB1 pull_up1 lo_tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-down drive
XMDA1 pull_down1 start1 pull_down_stack1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDB1 pull_down_stack1 lo_tap2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDPA1 pull_down1 start1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDPB1 pull_down1 lo_tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* trim capacitors
XMT1_0 trim0 pull_down1 trim0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT1_1 trim1 pull_down1 trim1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2
XMT1_2 trim2 pull_down1 trim2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4
XMT1_3 trim3 pull_down1 trim3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
XMT1_4 trim4 pull_down1 trim4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XMT1_5 trim5 pull_down1 trim5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32
* output
XMON1 lo1 pull_down1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMOP1 lo1 pull_up1 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58

* LO2, from lo_tap2 and lo_tap3
* start inverter
XMSN2 start2 lo_tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSP2 start2 lo_tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.33 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull-up drive
XMUA2 pull_up2 start2 pull_up_stack2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUB2 pull_up_stack2 lo_tap3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUPA2 pull_up2 start2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUPB2 pull_up2 lo_tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-down drive
XMDA2 pull_down2 start2 pull_down_stack2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDB2 pull_down_stack2 lo_tap3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDPA2 pull_down2 start2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDPB2 pull_down2 lo_tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* trim capacitors
XMT2_0 trim0 pull_down2 trim0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT2_1 trim1 pull_down2 trim1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2
XMT2_2 trim2 pull_down2 trim2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4
XMT2_3 trim3 pull_down2 trim3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
XMT2_4 trim4 pull_down2 trim4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XMT2_5 trim5 pull_down2 trim5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32
* output
XMON2 lo2 pull_down2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMOP2 lo2 pull_up2 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58

* LO3, from lo_tap3 and lo_tap0
* start inverter
XMSN3 start3 lo_tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSP3 start3 lo_tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.33 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull-up drive
XMUA3 pull_up3 start3 pull_up_stack3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUB3 pull_up_stack3 lo_tap0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUPA3 pull_up3 start3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUPB3 pull_up3 lo_tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-down drive
XMDA3 pull_down3 start3 pull_down_stack3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDB3 pull_down_stack3 lo_tap0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDPA3 pull_down3 start3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDPB3 pull_down3 lo_tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* trim capacitors
XMT3_0 trim0 pull_down3 trim0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT3_1 trim1 pull_down3 trim1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2
XMT3_2 trim2 pull_down3 trim2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4
XMT3_3 trim3 pull_down3 trim3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
XMT3_4 trim4 pull_down3 trim4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XMT3_5 trim5 pull_down3 trim5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32
* output
XMON3 lo3 pull_down3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMOP3 lo3 pull_up3 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58

* wire to the gap detector, about 30 um of met2
Cw0 lo0 vss 3f
Cw1 lo1 vss 3f
Cw2 lo2 vss 3f
Cw3 lo3 vss 3f
.ends lo_buffers
