* Settling run, behavioural ring and divider

* supply
Vdd vdd 0 {vdd}

* 50 MHz reference through 50 ohm, 0.5 ns edges, pad capacitance
Vref ref_src 0 pulse(0 {vdd} {t_ref} 0.5n 0.5n 9.5n 20n)
Rref ref_src ref_in 50
Cpad ref_in 0 1p

* controller output levels until the controller takes the lines over, each through 200 ohm
Vfb fb_preset 0 0
Rfb fb_src fb 200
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

* ring model, fitted to this corner's whole-IP open runs
Nring vtune fire fb 0 0 0 0 0 0 tap0 tap3 tap6 tap9 model_sample vdd 0 ring
* the ring's vtune line and its tune devices' gates, which the model's input does not carry, as the charge that
* the bench's settled ring runs at this corner draw at a vtune step
Cring_vtune vtune 0 {ring_vtune_load}

* tap buffers on transistors, from taps 0 (sampler) and 6 (divider) alone, the other taps grounded
Xtaps tap0 0 0 0 0 0 tap6 0 0 0 0 0 lo_tap0 lo_tap1 lo_tap2 lo_tap3
+ sample_out div_out vdd 0 tap_buffers

* reference, sampler and filter on transistors
Xref ref_in ref_clk sample_clk vdd 0 ref_buffer
Xsspd sample_out sample_clk sspd_en band3 band4 band5 ib_gm vtune vdd 0 sspd
Xfilter vtune preset vpreset vdd 0 loop_filter

* helper, divider model with PFD and pump on transistors
Xdiv div_out n0 n1 n2 n3 fll_en div_clk vdd 0 tspc_divider_bhv
Xpfd ref_clk div_clk fll_en up dn vdd 0 pfd
Xpump up dn fll_en dz_en ib_cp vtune pump_pulse vdd 0 charge_pump

* bias
Xbias bias_en ib_cp ib_gm vdd 0 bias

* wire estimates, as in the top cell
Cw_vtune vtune 0 30f
Cw_sample_clk sample_clk 0 8f
Cw_ref_clk ref_clk 0 8f
Cw_div_clk div_clk 0 5f
Cw_sample sample_out 0 5f
Cw_div div_out 0 5f
Cw_pump pump_pulse 0 5f

* controller inputs
Cref_clk ref_clk 0 2f
Cdiv_clk div_clk 0 2f
Cpump pump_pulse 0 2f
