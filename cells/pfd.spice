* Tri-state phase-frequency detector

.subckt pfd ref_clk div_clk en up dn vdd vss

* edge flip-flops, D tied high
XREF ref_clk vdd reset_b vss vss vdd vdd up sky130_fd_sc_hd__dfrtp_1
XDIV div_clk vdd reset_b vss vss vdd vdd dn sky130_fd_sc_hd__dfrtp_1

* common reset
XAND up dn vss vss vdd vdd both_b sky130_fd_sc_hd__nand2_1

* reset delay, 0.29 ns at ff_cold
* The delay holds both outputs high long enough for the pump switches to turn fully on, which removes the
* dead zone of the ordinary pump. The shorter delay gates fall under 150 ps at ff_cold.
XDELAY both_b vss vss vdd vdd both_late sky130_fd_sc_hd__dlygate4sd3_1

* held in reset while the helper is off
* Without this, a reference edge with no divider edge leaves UP high, and the pump would see one long
* pulse the moment the helper is enabled.
XEN both_late en vss vss vdd vdd reset_b sky130_fd_sc_hd__and2_1
.ends
