* Dead-zone charge pump

.subckt charge_pump up dn en dz_en ibias vtune pump_pulse vdd vss

* up difference gate, up and not dn when dz_en is high
* allow = not (dz_en and dn), diff_b = not (up and allow), diff = up and allow
XUAP1 up_allow dz_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XUAP2 up_allow dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XUAN1 up_allow dz_en up_allow_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XUAN2 up_allow_n dn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XUDP1 up_diff_b up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XUDP2 up_diff_b up_allow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XUDN1 up_diff_b up up_diff_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XUDN2 up_diff_n up_allow vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XUIP up_diff up_diff_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XUIN up_diff up_diff_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* up dead-zone delay, about 3.5 ns at tt
* The ramp node rests at vdd and falls through the resistor while the difference pulse lasts, so a pulse shorter
* than the delay leaves nothing behind. The detector trips near vdd less |Vtp|, 0.90 V below vdd at ff_cold and
* 0.77 V at ss_hot, so the ramp falls furthest where the resistor is lowest and takes up part of its 1.38:1 spread.
* precharge, back above the trip within 0.5 ns of the pulse's end
XURP up_ramp up_diff vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ramp resistor, 81 kohm at tt
XURR up_ramp up_ramp_bottom vss sky130_fd_pr__res_high_po w=0.69 l=171
XURN up_ramp_bottom up_diff vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ramp capacitor, NMOS gate, about 65 fF
* Inverted over the whole swing, it holds within about 2 % over the corners, where a MIM capacitor spreads 1.33:1.
XURC vss up_ramp vss vss sky130_fd_pr__nfet_01v8 w=2.9 l=2.9 ad=0.84 as=0.84 pd=6.38 ps=6.38
* threshold detector, strong pull-up so the trip sits near vdd less |Vtp|
XULP up_late up_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XULN up_late up_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* detector output inverter
XUSP up_late_b up_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XUSN up_late_b up_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pass gate, high when dz_en is low or the ramp has tripped
XUPP1 up_pass dz_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XUPP2 up_pass up_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XUPN1 up_pass dz_en up_pass_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XUPN2 up_pass_n up_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* up enable gate
XUEP1 up_on_b up_diff vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XUEP2 up_on_b up_pass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XUEP3 up_on_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XUEN1 up_on_b up_diff up_on_n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XUEN2 up_on_n1 up_pass up_on_n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XUEN3 up_on_n2 en vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* up switch driver, two inverters to match the dn path
XUBP1 up_on up_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XUBN1 up_on up_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XUBP2 up_switch_b up_on vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XUBN2 up_switch_b up_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* dn difference gate, dn and not up when dz_en is high
XDAP1 dn_allow dz_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDAP2 dn_allow up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDAN1 dn_allow dz_en dn_allow_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDAN2 dn_allow_n up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDDP1 dn_diff_b dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDDP2 dn_diff_b dn_allow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDDN1 dn_diff_b dn dn_diff_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDDN2 dn_diff_n dn_allow vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDIP dn_diff dn_diff_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDIN dn_diff dn_diff_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* dn dead-zone delay, as up
* resistor 4 % shorter, which evens the two sides' dead zones
XDRP dn_ramp dn_diff vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDRR dn_ramp dn_ramp_bottom vss sky130_fd_pr__res_high_po w=0.69 l=164
XDRN dn_ramp_bottom dn_diff vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDRC vss dn_ramp vss vss sky130_fd_pr__nfet_01v8 w=2.9 l=2.9 ad=0.84 as=0.84 pd=6.38 ps=6.38
XDLP dn_late dn_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDLN dn_late dn_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDSP dn_late_b dn_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDSN dn_late_b dn_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pass gate
XDPP1 dn_pass dz_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDPP2 dn_pass dn_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDPN1 dn_pass dz_en dn_pass_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDPN2 dn_pass_n dn_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* dn enable gate
XDEP1 dn_on_b dn_diff vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDEP2 dn_on_b dn_pass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDEP3 dn_on_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDEN1 dn_on_b dn_diff dn_on_n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XDEN2 dn_on_n1 dn_pass dn_on_n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XDEN3 dn_on_n2 en vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* dn switch driver, inverter and a pass gate matching the up path
XDBP1 dn_on dn_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XDBN1 dn_on dn_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDTP dn_switch vss dn_on vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XDTN dn_switch vdd dn_on vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* input diode with a replica of the dn switch
* Every mirror device carries 10 uA behind its own always-on copy of the switch, so the output pair (m=2) sees
* the same source drop as the reference. L = 0.5 um keeps Cgs, and with it the charge each source edge
* dumps into vtune, small. The PMOS is 6/0.5 to stay saturated with 0.4 V across it at vtune 1.3 V, ss_hot.
XMNDIO ibias ibias n_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNDSW n_rep vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feed of the PMOS diode, 10 uA
XMNFD p_diode ibias n_feed vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNFSW n_feed vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPDIO p_diode p_diode p_rep vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPDSW p_rep vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias gate reservoirs
* The source of each switched current device jumps by 0.2 to 0.3 V at every switch edge and kicks its gate
* through Cgs. One picofarad on each gate holds the kick near 5 mV, because the diode alone would take
* several nanoseconds to pull the gate back.
XCPBIAS vdd p_diode sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCNBIAS ibias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* up current source, switched at its source
XMPSW p_source up_switch_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPCS vtune p_diode p_source vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* dn current sink, switched at its source
XMNCS vtune ibias n_source vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNSW n_source dn_switch vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pump activity for the controller, either switch on
* A small nand on the enable gates' outputs, so the switch drivers see only its gate load.
XPAP1 pump_pulse up_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPAP2 pump_pulse dn_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPAN1 pump_pulse up_on_b pump_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPAN2 pump_n dn_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends
