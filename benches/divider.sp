* TSPC divider bench

.param fin=1.5e9 nval=13 duty=0.25
.param tper={1/fin}
.param bit0={nval-2*floor(nval/2)}
.param bit1={floor(nval/2)-2*floor(nval/4)}
.param bit2={floor(nval/4)-2*floor(nval/8)}
.param bit3={floor(nval/8)-2*floor(nval/16)}
* en rises mid-way between input edges, falls for a second reset, rises again
.param ten1={6*tper}
.param tdis={ten1+(8+6*nval)*tper}
.param ten2={tdis+6*tper}
.param tstop={ten2+(8+3*nval)*tper}

* supplies: the divider has its own for the power figure
Vdd vdd 0 {vdd}
Vdiv vdd_div 0 {vdd}

* program and enable
Vn0 n0 0 {vdd*bit0}
Vn1 n1 0 {vdd*bit1}
Vn2 n2 0 {vdd*bit2}
Vn3 n3 0 {vdd*bit3}
Ven en 0 PWL(0 0 {ten1} 0 {ten1+50p} {vdd} {tdis} {vdd} {tdis+50p} 0 {ten2} 0 {ten2+50p} {vdd})

* input pulse, duty a quarter by default, through a kit inverter pair
Vsrc src 0 PULSE(0 {vdd} {0.5*tper} 60p 60p {duty*tper-60p} {tper})
Rsrc src src_r 50
XMS1N in_b src_r 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMS1P in_b src_r vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMS2N div_out in_b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS2P div_out in_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* wire from the tap buffer, about 30 um of met1
Cin div_out 0 3f

* divider
Xdiv div_out n0 n1 n2 n3 en div_clk vdd_div 0 tspc_divider

* PFD flip-flop clock pin and about 5 fF of wire
Xpfd div_clk vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
Cwire div_clk 0 5f

.options method=trap
.tran {tper/200} {tstop} 0 {min(tper/200,10p)}

* division ratio over five output periods
.meas tran tp1 trig v(div_clk) val={vdd/2} rise=1 targ v(div_clk) val={vdd/2} rise=2
.meas tran tp2 trig v(div_clk) val={vdd/2} rise=2 targ v(div_clk) val={vdd/2} rise=3
.meas tran tp3 trig v(div_clk) val={vdd/2} rise=3 targ v(div_clk) val={vdd/2} rise=4
.meas tran tp4 trig v(div_clk) val={vdd/2} rise=4 targ v(div_clk) val={vdd/2} rise=5
.meas tran tp5 trig v(div_clk) val={vdd/2} rise=5 targ v(div_clk) val={vdd/2} rise=6
.meas tran ratio param='tp3/tper'
.meas tran ratio_min param='min(min(min(tp1,tp2),min(tp3,tp4)),tp5)/tper'
.meas tran ratio_max param='max(max(max(tp1,tp2),max(tp3,tp4)),tp5)/tper'

* input edges from en rising to the first div_clk rise, and the clock-to-output delay
.meas tran tedge1 when v(div_out)={vdd/2} rise=1 td={ten1}
.meas tran tfirst when v(div_clk)={vdd/2} rise=1 td={ten1}
.meas tran start_edges param='floor((tfirst-tedge1)/tper)+1'
.meas tran delay_first param='tfirst-tedge1-(start_edges-1)*tper'
.meas tran trise4 when v(div_clk)={vdd/2} rise=4
.meas tran delay_4th param='trise4-tedge1-floor((trise4-tedge1)/tper)*tper'
.meas tran tedge2 when v(div_out)={vdd/2} rise=1 td={ten2}
.meas tran tsecond when v(div_clk)={vdd/2} rise=1 td={ten2}
.meas tran restart_edges param='floor((tsecond-tedge2)/tper)+1'

* div_clk swing and rising edge
.meas tran clk_low min v(div_clk) from={ten1+4*nval*tper} to={tdis}
.meas tran clk_high max v(div_clk) from={ten1+4*nval*tper} to={tdis}
.meas tran t20 when v(div_clk)={0.2*vdd} rise=3
.meas tran t80 when v(div_clk)={0.8*vdd} rise=3
.meas tran rise_time param='t80-t20'

* reset: div_clk stays low while en is low with the input running
.meas tran reset_max1 max v(div_clk) from=0 to={ten1}
.meas tran reset_max2 max v(div_clk) from={tdis+tper} to={ten2}
.meas tran reset_q1 find v(xdiv.q1) at={ten2-0.1*tper}
.meas tran reset_q1d find v(xdiv.q1d) at={ten2-0.1*tper}
.meas tran reset_pulse find v(xdiv.pulse) at={ten2-0.1*tper}
.meas tran reset_q2 find v(xdiv.q2) at={ten2-0.1*tper}
.meas tran reset_mod2 find v(xdiv.mod2) at={ten2-0.1*tper}
.meas tran reset_q3 find v(xdiv.q3) at={ten2-0.1*tper}
.meas tran reset_mod3 find v(xdiv.mod3) at={ten2-0.1*tper}

* divider power while counting
.meas tran idiv avg i(Vdiv) from={ten1+2*nval*tper} to={tdis}
.meas tran power_uw param='-idiv*vdd*1e6'

.end
