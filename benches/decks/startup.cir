* Ring start-up sequence

* supply and fine tune
Vdd vdd 0 {vdd}
Vtune vtune_src 0 0.9
Rtune vtune_src vtune 1k

* feedback mode and the idle hold, stepped by the bench
Rfb fb_src fb 200
Rfbb fb_b_src fb_b 200
Ridle idle_src idle_b 200

* fire from a flip-flop on the reference edge, then held until the next hold
Vref ref_src 0 pulse(0 {vdd} 0 0.3n 0.3n 9.7n 20n)
Rref ref_src ref 50
Rfire_rst rst_src fire_rst_b 200
Xff ref vdd fire_rst_b 0 0 vdd vdd fire sky130_fd_sc_hd__dfrtp_1

* ring, taps and LO phases
Xring tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 vtune
+ band0 band1 band2 band3 band4 band5 fb fb_b idle_b fire vdd 0 pulse_ring
Xtaps tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 lo_tap0 lo_tap1 lo_tap2 lo_tap3
+ sample_out div_out vdd 0 tap_buffers
Xlo lo_tap0 lo_tap1 lo_tap2 lo_tap3 trim0 trim1 trim2 trim3 trim4 trim5 lo0 lo1 lo2 lo3 vdd 0 lo_buffers

* mixer switch gates, 100 fF each
XCl0 lo0 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCl1 lo1 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCl2 lo2 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCl3 lo3 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Csample sample_out 0 10f
Cdivide div_out 0 5f
