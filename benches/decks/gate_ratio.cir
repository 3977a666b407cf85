* Ring period for the gate ratio

* band code, LO trim at 0
$band_sources
$trim_sources

* stop once tap 0 has risen often enough
.options method=trap autostop
.meas tran tap0_last when v(tap0)={vdd/2} rise=$rises
.tran $step $stop
.save $taps

.control
run
set wr_singlescale
set wr_vecnames
wrdata taps.dat $taps
quit
.endc
