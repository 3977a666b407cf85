* Pulse gate

.subckt pulse_gate in out crit fire fb fb_b idle vtune band_b0 band_b1 band_b2 band_b3 band_b4 band_b5
+ trim0 trim1 trim2 trim3 trim4 trim5 vdd vss

* evaluate stack, foot cut by the reset
XMin crit in foot vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* foot twice the input so the stack acts as one device
XMfoot foot rst vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* fire pulls crit through the bank within the one-shot
XMfire crit fire foot vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* regenerative pull-down, cut with the foot
XMkn crit out foot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* fine tune, a second evaluate path through vtune
* two thirds of the input width for about 0.17 per volt
XMtin crit in tune vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtune tune vtune foot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset pull-up, strong so crit precharges fully through the bank
XMrst crit rst vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* keeper, weak so evaluate wins
XMkeep crit out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverter, trip near 1 V
XMon out crit vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMop out crit vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* reset chain, slow to fall and slow to recover
XMrn1 r1 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrp1 r1 out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long device holds the reset on while the bank recharges
XMrn2 r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrp2 r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMrn3 rst r2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrp3 rst r2 rp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* idle holds the reset on, so crit parks high and the foot is cut
XMin3 rst idle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip3 rp idle vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim, gate caps on the slow chain node
XSt0 r1 trim0 t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XSt1 r1 trim1 t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
XSt2 r1 trim2 t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XSt3 r1 trim3 t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8
XSt4 r1 trim4 t4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
XSt5 r1 trim5 t5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32
XCt0 vss t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XCt1 vss t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
XCt2 vss t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XCt3 vss t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8
XCt4 vss t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
XCt5 vss t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32

* feedback gate, minimum size for a few kohm
XMfn out fb crit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMfp out fb_b crit vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* band bank slice, 4.6 fF unit
* PMOS switches pass the swing above the output trip, which sets the delay
XSb0 crit band_b0 x0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XSb1 crit band_b1 x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
XSb2 crit band_b2 x2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XSb3 crit band_b3 x3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8
XSb4 crit band_b4 x4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
XSb5 crit band_b5 x5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32
XCb0 x0 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=1
XCb1 x1 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=2
XCb2 x2 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=4
XCb3 x3 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=8
XCb4 x4 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=16
XCb5 x5 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=32
.ends
