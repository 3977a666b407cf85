* Sub-sampling phase detector

.subckt sspd sample_out sample_clk en band3 band4 band5 ibias icp vdd vss
* bias diode, 10 uA; wide units so the tails need little headroom
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* settle delay: eight stages, each the sampler buffer's inverter with a MIM load
XND1 t1 sample_clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPD1 t1 sample_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XCD1 t1 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XND2 dly t1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPD2 dly t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XCD2 dly vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XND3 t3 dly vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPD3 t3 dly vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XCD3 t3 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XND4 t4 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPD4 t4 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XCD4 t4 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XND5 t5 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPD5 t5 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XCD5 t5 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XND6 t6 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPD6 t6 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XCD6 t6 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XND7 t7 t6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPD7 t7 t6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XCD7 t7 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XND8 start t7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPD8 start t7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XCD8 start vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* tau delay, five more such stages, so tau tracks the sampled slope
XNT1 u1 start vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPT1 u1 start vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XCT1 u1 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XNT2 u2 u1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPT2 u2 u1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XCT2 u2 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XNT3 u3 u2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPT3 u3 u2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XCT3 u3 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XNT4 u4 u3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPT4 u4 u3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XCT4 u4 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XNT5 stop_b u4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPT5 stop_b u4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* smaller MIM, since stop_b also drives the longer chain and the window gate's wider inputs
XCT5 stop_b vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3

* longer tau on the light bands, six more such stages
* The drawn gate's wire on crit and tap leaves bands 0 to 7 with Kv/f of 0.10 to 0.20 per volt at ss_hot and
* bands 8 to 15 with 0.18 to 0.29, against 0.26 to 0.46 where the bank is heavier, so the window closes after
* 11 stages on bands 0 to 7 and after 7 on bands 8 to 15, for about 2.4 and 1.5 times the loop gain.
XNL1 v1 stop_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPL1 v1 stop_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XCL1 v1 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XNL2 stop_mid_b v1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPL2 stop_mid_b v1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XCL2 stop_mid_b vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XNL3 v3 stop_mid_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPL3 v3 stop_mid_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XCL3 v3 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XNL4 v4 v3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPL4 v4 v3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XCL4 v4 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XNL5 v5 v4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPL5 v5 v4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XCL5 v5 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XNL6 stop_long_b v5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPL6 stop_long_b v5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XCL6 stop_long_b vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* band decode, light for bands 0 to 7, medium for bands 0 to 15
XMG1 g1 band5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMG2 g2 band4 g1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMG3 light band3 g2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMG4 light band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMG5 light band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMG6 light band5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH1 h1 band5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMH2 medium band4 h1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMH3 medium band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH4 medium band5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* track clock, low from the sample edge until dly falls
XMK1 trk0 sample_clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK2 trk0 dly vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK3 trk0 dly kp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK4 kp sample_clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched complements: an always-on gate against an inverter
XMK5 trk_b trk0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK6 trk_b trk0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK7 trk vdd trk0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK8 trk vss trk0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* share clock, high while sample_clk and dly are both high
XMS1 share_b sample_clk sm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 sm dly vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 share_b sample_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 share_b dly vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS5 share share_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS6 share share_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* window, start and not the long stop, not the middle stop off bands 0 to 7, not the short stop off bands 0 to 15,
* gated by en
* The 2 um stack and the 2.5 um pull-up pairs keep the short window within 1.5% of its length with one stop.
XMW1 win0 start wa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMW2 wa stop_b wb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMW2M wa medium wb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMW2L wb stop_mid_b wc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMW2N wb light wc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMW3 wc en wd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMW3L wd stop_long_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMW4 win0 start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5 win0 stop_b wm vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMW5M wm medium vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMW5L win0 stop_mid_b wl vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMW5N wl light vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMW6 win0 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW6L win0 stop_long_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW7 win win0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW8 win win0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched complement, so the steering gates switch together and their kicks on out cancel
XMW9 win_b vdd win0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW10 win_b vss win0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sampling switch, tracks while trk is high
XMSN sample_out trk hold vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSP sample_out trk_b hold vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* dummy switch, half width, opposite clocks
XMDN hold trk_b hold vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMDP hold trk hold vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* hold capacitor, 30 fF: kT/C noise 0.4 mV, 0.05 ps at 8 V/ns
XCH hold vss sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

* share switch to the transconductor input, closed only while the sampling switch is open,
* so the pair never sees the tracked pulses; L=0.3 keeps the 10 ns of tracking from leaking into held
XMHN hold share held vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP hold share_b held vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dummy on the held side, since held keeps its charge from one cycle to the next
XMJN held share_b held vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMJP held share held vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* midpoint replica, sampler-buffer inverter at half width
XMRN mid mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRP mid mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* midpoint decoupling
XMRC vss mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, wide and near weak inversion so 2/gm stays under 2% of R_deg at 20 uA a side
XMIA pa held sa vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMIB pb mid sb vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMTA sa ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTB sb ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* degeneration, 208 kohm in two halves
XRDA sa rm vss sky130_fd_pr__res_high_po w=0.35 l=103.8
XRDB rm sb vss sky130_fd_pr__res_high_po w=0.35 l=103.8

* pair loads
XMLA pa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLB pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output to icp, half scale so Gm = 1/R_deg
XMOA na pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNA na na vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOP out pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMON out na vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror-image output, tied to dump so the follower carries no net current outside the window
XMOB nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOQ dump pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOR dump nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output steering, to icp inside the window, else to dump
XMAN out win icp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMAP out win_b icp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN out win_b dump vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMBP out win dump vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dump follower, n-input half
XMFN1 fn icp ft vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFN2 dump dump ft vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFN3 fn fn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN4 dump fn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN5 ft ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dump follower, p-input half
XMFP1 fp icp fs vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFP2 dump dump fs vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFP3 fp fp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFP4 dump fp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFP5 fs pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p-side bias
XMPB0 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
