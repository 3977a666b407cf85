* Charge pump with PFD and bias

.param offset=3n dz=1 vtune_v=0.9 enable=1
.param ref_edge=69n

* supply and controls
Vdd vdd 0 {vdd}
Ven en 0 {enable*vdd}
Vdz dz_en 0 {dz*vdd}
Vtune vtune 0 {vtune_v}

* reference and divider clocks, 50 ohm sources
Vref ref_source 0 PULSE(0 {vdd} 9n 60p 60p {10n-60p} 20n)
Rref ref_source ref_clk 50
Vdiv div_source 0 PULSE(0 {vdd} {9n+offset} 60p 60p {10n-60p} 20n)
Rdiv div_source div_clk 50

* bias with a stand-in for the second consumer
Xbias en ib_cp ib_gm vdd 0 bias
Vcp_sense ib_cp ibias 0
Vgm_sense ib_gm gm_load 0
XMGM gm_load gm_load 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* detector and pump
Xpfd ref_clk div_clk en up dn vdd 0 pfd
Xpump up dn en dz_en ibias vtune pump_pulse vdd 0 charge_pump
Cpump_pulse pump_pulse 0 2f

.tran 20p 80n
.options method=trap

* charge into vtune per reference cycle, two cycles
.meas tran q_cycle3 integ i(Vtune) from=39.5n to=59.5n
.meas tran q_cycle4 integ i(Vtune) from=59.5n to=79.5n
.meas tran q3_fc param='q_cycle3*1e15'
.meas tran q4_fc param='q_cycle4*1e15'

* pump current 2 to 5 ns after the leading edge
.meas tran i_pump avg i(Vtune) from={ref_edge+min(0,offset)+2n} to={ref_edge+min(0,offset)+5n}
.meas tran i_pump_ua param='i_pump*1e6'

* bias currents
.meas tran i_cp avg i(Vcp_sense) from=40n to=80n
.meas tran i_gm avg i(Vgm_sense) from=40n to=80n
.meas tran i_cp_ua param='i_cp*1e6'
.meas tran i_gm_ua param='i_gm*1e6'

* detector pulses
.meas tran up_width trig v(up) val={vdd/2} rise=4 targ v(up) val={vdd/2} fall=4
.meas tran dn_width trig v(dn) val={vdd/2} rise=4 targ v(dn) val={vdd/2} fall=4
.meas tran reset_delay trig v(xpfd.both_b) val={vdd/2} fall=4 targ v(xpfd.reset_b) val={vdd/2} fall=4
.end
