* Reference buffer

.subckt ref_buffer ref_in ref_clk sample_clk vdd vss
* input inverter, small against the 1 pF pad
XMN1 in_b ref_in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 in_b ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* shared second stage, drives both branches
XMN2 in_t in_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 in_t in_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ref_clk branch
XMN3 ref_b in_t vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP3 ref_b in_t vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN4 ref_clk ref_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP4 ref_clk ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* sample_clk branch, same sizes so both outputs align
XMN5 smp_b in_t vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP5 smp_b in_t vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN6 sample_clk smp_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP6 sample_clk smp_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* wire to the PFD and controller, about 50 um of met1
Cwire_ref ref_clk vss 5f
* wire to the sampler, about 50 um of met1
Cwire_smp sample_clk vss 5f
.ends
