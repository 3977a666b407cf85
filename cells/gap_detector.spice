* LO gap detector

.subckt gap_detector lo0 lo1 lo2 lo3 gap_short vdd vss

* input inverters, one on each LO
* Strong pull-down, because the fall of lo_bar starts the rising-edge path.
XMNI0 lo_bar0 lo0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPI0 lo_bar0 lo0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNI1 lo_bar1 lo1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPI1 lo_bar1 lo1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNI2 lo_bar2 lo2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPI2 lo_bar2 lo2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNI3 lo_bar3 lo3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPI3 lo_bar3 lo3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch enables
XMNE0 lo_late0 lo_bar0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPE0 lo_late0 lo_bar0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNE1 lo_late1 lo_bar1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPE1 lo_late1 lo_bar1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNE2 lo_late2 lo_bar2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPE2 lo_late2 lo_bar2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNE3 lo_late3 lo_bar3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPE3 lo_late3 lo_bar3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* arbiter on LO0 falling against LO1 rising

* request of the next phase
* Set by the next LO rising and cleared by this LO rising, so it holds past the latch window.
* The wide set pull-up keeps this path short.
XMPR0qa request_next0 lo_bar1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR0qb request_next0 request_bar0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNR0qa request_next0 lo_bar1 set_stack0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNR0qb set_stack0 request_bar0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPR0ra request_bar0 lo_bar0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPR0rb request_bar0 request_next0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNR0ra request_bar0 lo_bar0 reset_stack0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNR0rb reset_stack0 request_next0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* delayed fall of this phase
* The poly resistor into a gate capacitor sets t_th. A MIM capacitor would slow at the slow corner
* more than the other path does, so a gate capacitor is used.
XR0 lo0 delay_rc0 vss sky130_fd_pr__res_high_po w=0.35 l=1
XMC0 vss delay_rc0 vss vss sky130_fd_pr__nfet_01v8 w=1.58 l=1.6 ad=0.458 as=0.458 pd=3.74 ps=3.74
XMNF0 request_fall0 delay_rc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPF0 request_fall0 delay_rc0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* mutual exclusion element
* Requests sit next to the outputs for the fastest decision.
XMPX0aa grant_bar_a0 request_next0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPX0ab grant_bar_a0 grant_bar_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNX0aa grant_bar_a0 request_next0 grant_stack_a0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNX0ab grant_stack_a0 grant_bar_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPX0ba grant_bar_b0 request_fall0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPX0bb grant_bar_b0 grant_bar_a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNX0ba grant_bar_b0 request_fall0 grant_stack_b0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNX0bb grant_stack_b0 grant_bar_a0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNG0a short_now0 grant_bar_a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPG0a short_now0 grant_bar_a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNG0b wide_now0 grant_bar_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPG0b wide_now0 grant_bar_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch open while LO2 is high
* It reads the decision half a period after the race and holds it for the rest of the cycle.
XMN0t short_held0 lo_late2 short_now0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP0t short_held0 lo_bar2 short_now0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNQ0 short_bar0 short_held0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPQ0 short_bar0 short_held0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP0k keep_p0 short_bar0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP0j short_held0 lo_late2 keep_p0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN0j short_held0 lo_bar2 keep_n0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN0k keep_n0 short_bar0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* arbiter on LO1 falling against LO2 rising

* request of the next phase
XMPR1qa request_next1 lo_bar2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR1qb request_next1 request_bar1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNR1qa request_next1 lo_bar2 set_stack1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNR1qb set_stack1 request_bar1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPR1ra request_bar1 lo_bar1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPR1rb request_bar1 request_next1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNR1ra request_bar1 lo_bar1 reset_stack1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNR1rb reset_stack1 request_next1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* delayed fall of this phase
XR1 lo1 delay_rc1 vss sky130_fd_pr__res_high_po w=0.35 l=1
XMC1 vss delay_rc1 vss vss sky130_fd_pr__nfet_01v8 w=1.58 l=1.6 ad=0.458 as=0.458 pd=3.74 ps=3.74
XMNF1 request_fall1 delay_rc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPF1 request_fall1 delay_rc1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* mutual exclusion element
XMPX1aa grant_bar_a1 request_next1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPX1ab grant_bar_a1 grant_bar_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNX1aa grant_bar_a1 request_next1 grant_stack_a1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNX1ab grant_stack_a1 grant_bar_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPX1ba grant_bar_b1 request_fall1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPX1bb grant_bar_b1 grant_bar_a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNX1ba grant_bar_b1 request_fall1 grant_stack_b1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNX1bb grant_stack_b1 grant_bar_a1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNG1a short_now1 grant_bar_a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPG1a short_now1 grant_bar_a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNG1b wide_now1 grant_bar_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPG1b wide_now1 grant_bar_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch open while LO3 is high
XMN1t short_held1 lo_late3 short_now1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1t short_held1 lo_bar3 short_now1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNQ1 short_bar1 short_held1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPQ1 short_bar1 short_held1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1k keep_p1 short_bar1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1j short_held1 lo_late3 keep_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN1j short_held1 lo_bar3 keep_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN1k keep_n1 short_bar1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* arbiter on LO2 falling against LO3 rising

* request of the next phase
XMPR2qa request_next2 lo_bar3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR2qb request_next2 request_bar2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNR2qa request_next2 lo_bar3 set_stack2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNR2qb set_stack2 request_bar2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPR2ra request_bar2 lo_bar2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPR2rb request_bar2 request_next2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNR2ra request_bar2 lo_bar2 reset_stack2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNR2rb reset_stack2 request_next2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* delayed fall of this phase
XR2 lo2 delay_rc2 vss sky130_fd_pr__res_high_po w=0.35 l=1
XMC2 vss delay_rc2 vss vss sky130_fd_pr__nfet_01v8 w=1.58 l=1.6 ad=0.458 as=0.458 pd=3.74 ps=3.74
XMNF2 request_fall2 delay_rc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPF2 request_fall2 delay_rc2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* mutual exclusion element
XMPX2aa grant_bar_a2 request_next2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPX2ab grant_bar_a2 grant_bar_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNX2aa grant_bar_a2 request_next2 grant_stack_a2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNX2ab grant_stack_a2 grant_bar_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPX2ba grant_bar_b2 request_fall2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPX2bb grant_bar_b2 grant_bar_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNX2ba grant_bar_b2 request_fall2 grant_stack_b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNX2bb grant_stack_b2 grant_bar_a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNG2a short_now2 grant_bar_a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPG2a short_now2 grant_bar_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNG2b wide_now2 grant_bar_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPG2b wide_now2 grant_bar_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch open while LO0 is high
XMN2t short_held2 lo_late0 short_now2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2t short_held2 lo_bar0 short_now2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNQ2 short_bar2 short_held2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPQ2 short_bar2 short_held2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2k keep_p2 short_bar2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2j short_held2 lo_late0 keep_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN2j short_held2 lo_bar0 keep_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN2k keep_n2 short_bar2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* arbiter on LO3 falling against LO0 rising

* request of the next phase
XMPR3qa request_next3 lo_bar0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR3qb request_next3 request_bar3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNR3qa request_next3 lo_bar0 set_stack3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNR3qb set_stack3 request_bar3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPR3ra request_bar3 lo_bar3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPR3rb request_bar3 request_next3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNR3ra request_bar3 lo_bar3 reset_stack3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNR3rb reset_stack3 request_next3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* delayed fall of this phase
XR3 lo3 delay_rc3 vss sky130_fd_pr__res_high_po w=0.35 l=1
XMC3 vss delay_rc3 vss vss sky130_fd_pr__nfet_01v8 w=1.58 l=1.6 ad=0.458 as=0.458 pd=3.74 ps=3.74
XMNF3 request_fall3 delay_rc3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPF3 request_fall3 delay_rc3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* mutual exclusion element
XMPX3aa grant_bar_a3 request_next3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPX3ab grant_bar_a3 grant_bar_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNX3aa grant_bar_a3 request_next3 grant_stack_a3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNX3ab grant_stack_a3 grant_bar_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPX3ba grant_bar_b3 request_fall3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPX3bb grant_bar_b3 grant_bar_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNX3ba grant_bar_b3 request_fall3 grant_stack_b3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNX3bb grant_stack_b3 grant_bar_a3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNG3a short_now3 grant_bar_a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPG3a short_now3 grant_bar_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNG3b wide_now3 grant_bar_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPG3b wide_now3 grant_bar_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch open while LO1 is high
XMN3t short_held3 lo_late1 short_now3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP3t short_held3 lo_bar1 short_now3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNQ3 short_bar3 short_held3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPQ3 short_bar3 short_held3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP3k keep_p3 short_bar3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP3j short_held3 lo_late1 keep_p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN3j short_held3 lo_bar1 keep_n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN3k keep_n3 short_bar3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* any short gap
* gap_short stays high while any pair's latest decision was short, and holds when the ring stops.
XMPO0 gap_short short_bar0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPO1 gap_short short_bar1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPO2 gap_short short_bar2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPO3 gap_short short_bar3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNO0 gap_short short_bar0 any_stack1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNO1 any_stack1 short_bar1 any_stack2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNO2 any_stack2 short_bar2 any_stack3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNO3 any_stack3 short_bar3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* wire to the controller, about 100 um of met2
Cout gap_short vss 10f
.ends gap_detector
