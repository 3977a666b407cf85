* Pulse ring

.subckt pulse_ring tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 vtune band0 band1 band2 band3 band4 band5 trim0 trim1 trim2 trim3 trim4 trim5 fb fb_b idle_b fire vdd vss

* fire one-shot, about one stage delay wide
XMd1n fd1 fire vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd1p fd1 fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMd2n fd2 fd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd2p fd2 fd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMd3n fd3 fd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd3p fd3 fd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.24 as=0.24 pd=2.26 ps=2.26
* nand of fire and its delayed complement
XMa1 fn fire na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMa2 na fd3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMa3 fn fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMa4 fn fd3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMa5 fire_pulse fn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa6 fire_pulse fn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* idle level for the gates
XMin idle idle_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMip idle idle_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* band select complements, shared by the twelve gates
XMbn0 band_b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbp0 band_b0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMbn1 band_b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbp1 band_b1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMbn2 band_b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbp2 band_b2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMbn3 band_b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbp3 band_b3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMbn4 band_b4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbp4 band_b4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMbn5 band_b5 band5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbp5 band_b5 band5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* twelve gates, fire only on gate 0
Xg0 tap11 tap0 crit0 fire_pulse fb fb_b idle vtune band_b0 band_b1 band_b2 band_b3 band_b4 band_b5 trim0 trim1 trim2 trim3 trim4 trim5 vdd vss pulse_gate
Xg1 tap0 tap1 crit1 vss fb fb_b idle vtune band_b0 band_b1 band_b2 band_b3 band_b4 band_b5 trim0 trim1 trim2 trim3 trim4 trim5 vdd vss pulse_gate
Xg2 tap1 tap2 crit2 vss fb fb_b idle vtune band_b0 band_b1 band_b2 band_b3 band_b4 band_b5 trim0 trim1 trim2 trim3 trim4 trim5 vdd vss pulse_gate
Xg3 tap2 tap3 crit3 vss fb fb_b idle vtune band_b0 band_b1 band_b2 band_b3 band_b4 band_b5 trim0 trim1 trim2 trim3 trim4 trim5 vdd vss pulse_gate
Xg4 tap3 tap4 crit4 vss fb fb_b idle vtune band_b0 band_b1 band_b2 band_b3 band_b4 band_b5 trim0 trim1 trim2 trim3 trim4 trim5 vdd vss pulse_gate
Xg5 tap4 tap5 crit5 vss fb fb_b idle vtune band_b0 band_b1 band_b2 band_b3 band_b4 band_b5 trim0 trim1 trim2 trim3 trim4 trim5 vdd vss pulse_gate
Xg6 tap5 tap6 crit6 vss fb fb_b idle vtune band_b0 band_b1 band_b2 band_b3 band_b4 band_b5 trim0 trim1 trim2 trim3 trim4 trim5 vdd vss pulse_gate
Xg7 tap6 tap7 crit7 vss fb fb_b idle vtune band_b0 band_b1 band_b2 band_b3 band_b4 band_b5 trim0 trim1 trim2 trim3 trim4 trim5 vdd vss pulse_gate
Xg8 tap7 tap8 crit8 vss fb fb_b idle vtune band_b0 band_b1 band_b2 band_b3 band_b4 band_b5 trim0 trim1 trim2 trim3 trim4 trim5 vdd vss pulse_gate
Xg9 tap8 tap9 crit9 vss fb fb_b idle vtune band_b0 band_b1 band_b2 band_b3 band_b4 band_b5 trim0 trim1 trim2 trim3 trim4 trim5 vdd vss pulse_gate
Xg10 tap9 tap10 crit10 vss fb fb_b idle vtune band_b0 band_b1 band_b2 band_b3 band_b4 band_b5 trim0 trim1 trim2 trim3 trim4 trim5 vdd vss pulse_gate
Xg11 tap10 tap11 crit11 vss fb fb_b idle vtune band_b0 band_b1 band_b2 band_b3 band_b4 band_b5 trim0 trim1 trim2 trim3 trim4 trim5 vdd vss pulse_gate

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
.ends
