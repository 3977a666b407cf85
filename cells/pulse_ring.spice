* Pulse ring

.subckt pulse_ring tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 vtune band0 band1 band2 band3 band4 band5 fb fb_b idle_b fire vdd vss

* fire latch, set by tap 0 while fire is high
* Gate 0's own output ends the fire pulse, so a held fire launches one pulse at any band.
XMs1 set_b fire sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMs2 sn tap0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMs3 set_b fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMs4 set_b tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMl1 done set_b ln vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMl2 ln done_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMl3 done set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMl4 done done_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMl5 done_b fire lm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMl6 lm done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMl7 done_b fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMl8 done_b done vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* fire pulse, fire and not done
XMa1 fn fire na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMa2 na done_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMa3 fn fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMa4 fn done_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMa5 fire_pulse fn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa6 fire_pulse fn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch input load copied on taps 1 to 11
XMdn1 vss tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp1 vdd tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdn2 vss tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp2 vdd tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdn3 vss tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp3 vdd tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdn4 vss tap4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp4 vdd tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdn5 vss tap5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp5 vdd tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdn6 vss tap6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp6 vdd tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdn7 vss tap7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp7 vdd tap7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdn8 vss tap8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp8 vdd tap8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdn9 vss tap9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp9 vdd tap9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdn10 vss tap10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp10 vdd tap10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdn11 vss tap11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp11 vdd tap11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* idle level for the gates, sized for the twelve reset NORs
XMin idle idle_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMip idle idle_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* band select complements, shared by the twelve gates
* sized with the bit's weight, so each line settles within the idle hold
XMbn0 band_b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbp0 band_b0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbn1 band_b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbp1 band_b1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbn2 band_b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbp2 band_b2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMbn3 band_b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMbp3 band_b3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XMbn4 band_b4 band4 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XMbp4 band_b4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XMbn5 band_b5 band5 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XMbp5 band_b5 band5 vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46

* vtune line along the twelve gates, about 60 fF of wire
Cvt vtune vss 60f

* twelve gates, fire only on gate 0
Xg0 tap11 tap0 crit0 tap3 fire_pulse fb fb_b idle vtune band_b0 band_b1 band_b2 band_b3 band_b4 band_b5 vdd vss pulse_gate
Xg1 tap0 tap1 crit1 tap4 vss fb fb_b idle vtune band_b0 band_b1 band_b2 band_b3 band_b4 band_b5 vdd vss pulse_gate
Xg2 tap1 tap2 crit2 tap5 vss fb fb_b idle vtune band_b0 band_b1 band_b2 band_b3 band_b4 band_b5 vdd vss pulse_gate
Xg3 tap2 tap3 crit3 tap6 vss fb fb_b idle vtune band_b0 band_b1 band_b2 band_b3 band_b4 band_b5 vdd vss pulse_gate
Xg4 tap3 tap4 crit4 tap7 vss fb fb_b idle vtune band_b0 band_b1 band_b2 band_b3 band_b4 band_b5 vdd vss pulse_gate
Xg5 tap4 tap5 crit5 tap8 vss fb fb_b idle vtune band_b0 band_b1 band_b2 band_b3 band_b4 band_b5 vdd vss pulse_gate
Xg6 tap5 tap6 crit6 tap9 vss fb fb_b idle vtune band_b0 band_b1 band_b2 band_b3 band_b4 band_b5 vdd vss pulse_gate
Xg7 tap6 tap7 crit7 tap10 vss fb fb_b idle vtune band_b0 band_b1 band_b2 band_b3 band_b4 band_b5 vdd vss pulse_gate
Xg8 tap7 tap8 crit8 tap11 vss fb fb_b idle vtune band_b0 band_b1 band_b2 band_b3 band_b4 band_b5 vdd vss pulse_gate
Xg9 tap8 tap9 crit9 tap0 vss fb fb_b idle vtune band_b0 band_b1 band_b2 band_b3 band_b4 band_b5 vdd vss pulse_gate
Xg10 tap9 tap10 crit10 tap1 vss fb fb_b idle vtune band_b0 band_b1 band_b2 band_b3 band_b4 band_b5 vdd vss pulse_gate
Xg11 tap10 tap11 crit11 tap2 vss fb fb_b idle vtune band_b0 band_b1 band_b2 band_b3 band_b4 band_b5 vdd vss pulse_gate

* wire between gates, about 30 um of met1
Cw0 tap0 vss 3f
Cw1 tap1 vss 3f
Cw2 tap2 vss 3f
Cw3 tap3 vss 3f
Cw4 tap4 vss 3f
Cw5 tap5 vss 3f
Cw6 tap6 vss 3f
Cw7 tap7 vss 3f
Cw8 tap8 vss 3f
Cw9 tap9 vss 3f
Cw10 tap10 vss 3f
Cw11 tap11 vss 3f

* reset wire from each tap back three gates, about 90 um of met1
Cr0 tap0 vss 9f
Cr1 tap1 vss 9f
Cr2 tap2 vss 9f
Cr3 tap3 vss 9f
Cr4 tap4 vss 9f
Cr5 tap5 vss 9f
Cr6 tap6 vss 9f
Cr7 tap7 vss 9f
Cr8 tap8 vss 9f
Cr9 tap9 vss 9f
Cr10 tap10 vss 9f
Cr11 tap11 vss 9f
.ends
