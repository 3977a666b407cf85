* Closed loop, every block on transistors

* supply, one source for the whole IP
Vdd vdd 0 {vdd}

* 50 MHz reference through 50 ohm, 0.5 ns edges, pad capacitance
Vref ref_src 0 pulse(0 {vdd} {t_ref} 0.5n 0.5n 9.5n 20n)
Rref ref_src ref_in 50
Cpad ref_in 0 1p

* controller output levels until the controller takes the lines over, each through 200 ohm
Vfb fb_preset 0 0
Rfb fb_src fb 200
Vfbb fb_b_preset 0 {vdd}
Rfbb fb_b_src fb_b 200
Vidle idle_b_preset 0 pwl(0 0 {t_release} 0 {t_release+0.1n} {vdd})
Ridle idle_b_src idle_b 200
Vfire fire_preset 0 pwl(0 0 {t_fire} 0 {t_fire+0.1n} {vdd})
Rfire fire_src fire 200
Vpreset preset_preset 0 pwl(0 {vdd} {t_close} {vdd} {t_close+0.1n} {preset_after})
Rpreset preset_src preset 200
Vvpreset vpreset_src 0 {vtune_v}
Rvpreset vpreset_src vpreset 200
Vfll fll_en_preset 0 pwl(0 0 {t_count} 0 {t_count+0.1n} {fll_on})
Rfll fll_en_src fll_en 200
Vdz dz_en_preset 0 {vdd}
Rdz dz_en_src dz_en 200
Vsspd sspd_en_preset 0 pwl(0 0 {t_close} 0 {t_close+0.1n} {sspd_on})
Rsspd sspd_en_src sspd_en 200
Vbias bias_en_preset 0 {vdd}
Rbias bias_en_src bias_en 200

* the IP
Xpll ref_in lo0 lo1 lo2 lo3 ref_clk div_clk gap_short pump_pulse vtune
+ band0 band1 band2 band3 band4 band5 trim0 trim1 trim2 trim3 trim4 trim5 n0 n1 n2 n3
+ fb fb_b idle_b fire preset vpreset fll_en dz_en sspd_en bias_en vdd 0 padpulsering

* mixer switch gates, 100 fF each
XCl0 lo0 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCl1 lo1 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCl2 lo2 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCl3 lo3 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* controller inputs: one flip-flop clock or data pin each
Cref_clk ref_clk 0 2f
Cdiv_clk div_clk 0 2f
Cgap gap_short 0 2f
Cpump pump_pulse 0 2f
