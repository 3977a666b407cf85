* padpulsering top level

.subckt padpulsering ref_in lo0 lo1 lo2 lo3 ref_clk div_clk gap_short pump_pulse vtune
+ band0 band1 band2 band3 band4 band5 trim0 trim1 trim2 trim3 trim4 trim5 n0 n1 n2 n3
+ fb fb_b idle_b fire preset vpreset fll_en dz_en sspd_en bias_en vdd vss

* oscillator and its taps
Xring tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 vtune
+ band0 band1 band2 band3 band4 band5 fb fb_b idle_b fire vdd vss pulse_ring
Xtaps tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 lo_tap0 lo_tap1 lo_tap2 lo_tap3
+ sample_out div_out vdd vss tap_buffers
Xlo lo_tap0 lo_tap1 lo_tap2 lo_tap3 trim0 trim1 trim2 trim3 trim4 trim5 lo0 lo1 lo2 lo3 vdd vss lo_buffers
Xgap lo0 lo1 lo2 lo3 gap_short vdd vss gap_detector

* reference and sampling loop
Xref ref_in ref_clk sample_clk vdd vss ref_buffer
Xsspd sample_out sample_clk sspd_en band3 band4 band5 ib_gm vtune vdd vss sspd
Xfilter vtune preset vpreset vdd vss loop_filter

* frequency helper
Xdiv div_out n0 n1 n2 n3 fll_en div_clk vdd vss tspc_divider
Xpfd ref_clk div_clk fll_en up dn vdd vss pfd
Xpump up dn fll_en dz_en ib_cp vtune pump_pulse vdd vss charge_pump

* bias
Xbias bias_en ib_cp ib_gm vdd vss bias

* wire estimates between blocks
* vtune runs from the filter past the pump and sampler to the ring, about 300 um
Cw_vtune vtune vss 30f
Cw_sample_clk sample_clk vss 8f
Cw_ref_clk ref_clk vss 8f
Cw_div_clk div_clk vss 5f
Cw_sample sample_out vss 5f
Cw_div div_out vss 5f
Cw_pump pump_pulse vss 5f
.ends
