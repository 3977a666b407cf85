* LO stage input load
* Each LO tap drives one start inverter and the NAND inputs of the phase before it (N 10 and P 8 um), the load
* that the tap buffers' dummies copy, so that a ring run that reads no LO phase can leave the stage out.
XMLS0 load_start0 lo_tap0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLSP0 load_start0 lo_tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.33 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN0 load_out0 lo_tap0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLP0 load_out0 lo_tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLS1 load_start1 lo_tap1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLSP1 load_start1 lo_tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.33 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN1 load_out1 lo_tap1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLP1 load_out1 lo_tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLS2 load_start2 lo_tap2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLSP2 load_start2 lo_tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.33 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN2 load_out2 lo_tap2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLP2 load_out2 lo_tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLS3 load_start3 lo_tap3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLSP3 load_start3 lo_tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.33 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN3 load_out3 lo_tap3 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLP3 load_out3 lo_tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
